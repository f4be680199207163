# ----------------------------------------------------------------------------
# record.py: the design record that every view is rendered from
# ----------------------------------------------------------------------------

import json
from pathlib import Path

from woolly_cells import BUILD, DesignError

RECORD = BUILD / "design" / "dac6.json"

REQUIRED = ("design", "segmentation", "matrix", "unit_current", "devices")
DEVICES  = ("source", "cascode", "switch")


def check(record):
    """Refuse a record that lacks what the views need."""
    missing = [key for key in REQUIRED if key not in record]
    missing += [f"devices.{name}" for name in DEVICES if name not in record.get("devices", {})]
    if missing:
        raise DesignError(f"design record lacks {', '.join(missing)}")
    for name in DEVICES:
        device = record["devices"][name]
        for key in ("model", "w", "l", "fingers"):
            if key not in device:
                raise DesignError(f"design record lacks devices.{name}.{key}")
        if device["w"] <= 0 or device["l"] <= 0 or int(device["fingers"]) < 1:
            raise DesignError(f"devices.{name} has a size that can't be drawn: {device}")
    return record


def load(path=RECORD):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"no design record at {path}; run make first")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DesignError(f"design record {path} is not JSON: {error}") from error
    return check(record)


def save(record, path=RECORD):
    check(record)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=2) + "\n")
    return path
