# Limits file to JSON
import json
import sys
import tomllib

# Read the TOML and write JSON, so that Tcl reads it with tcllib's parser
if len(sys.argv) != 3:
    sys.exit("usage: python3 giarb/limits_json.py LIMITS.toml OUT.json")
with open(sys.argv[1], "rb") as source:
    limits = tomllib.load(source)
with open(sys.argv[2], "w") as out:
    json.dump(limits, out, indent=1, sort_keys=True)
    out.write("\n")
print(f"giarb: wrote {sys.argv[2]}")
