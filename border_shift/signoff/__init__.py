"""Physical sign-off checks: Magic/KLayout DRC, Magic extraction, netgen LVS.

Each module builds the job (script, env, netlist), runs one tool job via
``tools.run_job`` and parses the result with pure functions (unit-tested
without tools).
"""
from .tools import SignoffError

__all__ = ["SignoffError"]
