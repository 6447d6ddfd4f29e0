"""chelm: cell characteriser."""
import os

# The fits solve matrices of a few dozen rows, where a threaded BLAS spends more time
# starting threads than solving, and the pool's ngspice runs need the cores.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
