import json
import sys
import tomllib

# The corners and rows of a locked limits file as JSON for cocap::verify
path = sys.argv[1]
with open(path, "rb") as handle:
    limits = tomllib.load(handle)

rows = []
for row in limits.get("spec", []):
    rows.append({
        "name": row["name"],
        "figure": row["figure"],
        "min": row.get("min", ""),
        "max": row.get("max", ""),
        "stretch": 1 if row.get("stretch", False) else 0,
    })
corners = [corner["name"] for corner in limits.get("corner", [])]
if not rows or not corners:
    sys.exit(f"{path}: no [[spec]] rows or no [[corner]]")
json.dump({"corners": corners, "rows": rows}, sys.stdout)
