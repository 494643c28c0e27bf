# klayout -zz -rd cases=FILE -r tests/cases/sg13_refusals.py
import json
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "layout"))
import sg13  # noqa: E402


def run(case):
    drawing = sg13.Drawing("refusals")
    if case["call"] == "mos":
        mos = drawing.mos(case["model"], case["w"], case["l"], case["ng"], 0.0, 0.0)
        return f"{mos.model} ng={mos.ng}, finger {mos.finger_width:g} um"
    if case["call"] == "tile":
        tile = drawing.tile(case["model"], case["w"], case["l"], case["ng"], 0.0, 0.0)
        return f"tile ng={tile['mos'].ng}, finger {tile['mos'].finger_width:g} um"
    if case["call"] in ("ntap", "ptap"):
        metal = getattr(drawing, case["call"])(0.0, 0.0, case["w"], case["l"])
        if not metal:
            raise RuntimeError(f"{case['call']} drew no Metal1")
        return f"{case['call']}, {len(metal)} Metal1 shapes"
    raise KeyError(f"unknown call {case['call']}")


with open(cases) as handle:  # noqa: F821, set by -rd
    table = json.load(handle)

for case in table:
    try:
        result = {"drawn": run(case)}
    except Exception as error:
        result = {"error": type(error).__name__, "message": str(error)}
    print("case", json.dumps({"name": case["name"], **result}))
