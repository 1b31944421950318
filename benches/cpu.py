"""Run a command bench that is not a Python bench script (the logic bench's make) and print its CPU time.

    python3 benches/cpu.py make -s -C tb logic-bench ...

The command's output passes through; its exit code is this script's; cpu_min (the command's and its children's
user and system time, in minutes) is printed last, as every bench script prints it (benches/spicelib.py).
"""
import resource
import subprocess
import sys

rc = subprocess.call(sys.argv[1:])
kids = resource.getrusage(resource.RUSAGE_CHILDREN)
print(f"cpu_min = {(kids.ru_utime + kids.ru_stime) / 60:.4g}", flush=True)
sys.exit(rc)
