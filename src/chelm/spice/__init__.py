# ----------------------------------------------------------------------------
# __init__.py  ngspice sessions, their pool and cache
# ----------------------------------------------------------------------------
from .cache import models_digest, remembered, run_key, source_digest, write_atomic
from .pool import Interrupted, Pool, Progress, job_count
from .session import Run, Session, SimulationError, build_include, include_path
