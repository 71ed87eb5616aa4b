"""Print the DRC error count and the LVS result of a signoff run folder (default build/signoff/ota)."""
import json
import pathlib
import re
import sys

folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/ota")
report = json.loads((folder / "report.json").read_text())
checks = report["checks"]
if "drc" in checks:
    errors = sum(len(re.findall(r"<item>", f.read_text())) for f in (folder / "drc").glob("*.lyrdb"))
    print(f"DRC: {errors} errors in the kit's KLayout deck ({checks['drc']['status']})")
    for item in checks["drc"]["items"]:
        if item["status"] != "pass":
            print(f"  {item['name']}: {item['text']}")
if "lvs" in checks:
    for item in checks["lvs"]["items"]:
        print(f"LVS: {item['name']} {item['status']}: {item['text']}")
print(report["verdict"])
