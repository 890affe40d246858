# ----------------------------------------------------------------------
# run_checks.py  many block check runs in one OpenROAD process
# ----------------------------------------------------------------------
# Run as: openroad -python -exit run_checks.py JOBS.json RESULTS.json

import contextlib
import importlib
import io
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

source, target = sys.argv[1:]
results = []
for job in json.loads(Path(source).read_text()):
    module = importlib.import_module(f"oxadderdeck.block.{job['check']}")
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        status = module.main(job["argv"])
    results.append({"check": job["check"], "argv": job["argv"], "status": status, "stdout": output.getvalue()})

Path(target).write_text(json.dumps(results))
