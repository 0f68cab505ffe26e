# ----------------------------------------------------------------------------
# readcheck.py    OpenSTA reads each written library cleanly
# ----------------------------------------------------------------------------

import re
import subprocess
import tempfile
from pathlib import Path

COMPLAINT = re.compile(r"\b(warning|error)\b", re.IGNORECASE)


class ReadError(RuntimeError):
    pass


def read_in_sta(path):
    """Read one Liberty file alone in OpenSTA. Any warning or error, a
    non-zero exit or a missing file fails."""
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"{path}: no such Liberty file")
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "read.tcl"
        script.write_text(f"read_liberty {{{path.resolve()}}}\n"
                          "puts \"read [llength [get_lib_cells */*]] cells\"\n")
        try:
            result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                                    capture_output=True, text=True, stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise ReadError("sta (OpenSTA) is not on PATH") from None
    output = result.stdout + result.stderr
    complaints = [line for line in output.splitlines() if COMPLAINT.search(line)]
    if result.returncode != 0 or complaints:
        raise ReadError(f"{path}: OpenSTA exit {result.returncode}\n" + "\n".join(complaints or output.splitlines()[-10:]))
    match = re.search(r"read (\d+) cells", output)
    if match is None or int(match[1]) == 0:
        raise ReadError(f"{path}: OpenSTA read no cell\n{output}")
    return int(match[1])
