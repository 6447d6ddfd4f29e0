# ----------------------------------------------------------------------------
# __init__.py  ngspice sessions, their pool and cache
# ----------------------------------------------------------------------------
from .cache import models_digest, run_key, write_atomic
from .pool import Interrupted, Pool, Progress, job_count
from .session import Run, Session, SimulationError, include_path
