# ----------------------------------------------------------------------------
# corner.py    PVT corner names and their parsing
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass

PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# Temperature range the kit characterises over, in C
TEMP_MIN = -40.0
TEMP_MAX = 125.0

# three digits for a temperature (025C), or n and two or three (n40C)
NAME_PATTERN = re.compile(r"(?P<process>[a-z]{2})_(?:(?P<sign>n)(?P<cold>\d{2,3})|(?P<temp>\d{3}))C"
                          r"_(?P<volts>\d)v(?P<hundredths>\d{2})")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    def same_conditions(self, other):
        """True when two corners share process, supply and temperature,
        whatever their names (n40C and n040C are one temperature)."""
        return (self.process == other.process
                and math.isclose(self.vdd, other.vdd, abs_tol=1e-6)
                and math.isclose(self.temp, other.temp, abs_tol=1e-6))

    @property
    def extrapolated(self):
        return not TEMP_MIN <= self.temp <= TEMP_MAX

    @property
    def temperature_note(self):
        if self.extrapolated:
            return (f"Corner {self.name} temperature {self.temp:g} C is outside "
                    f"{TEMP_MIN:g} to {TEMP_MAX:g} C and its tables are an extrapolation.")
        return (f"Corner {self.name} temperature {self.temp:g} C lies within "
                f"{TEMP_MIN:g} to {TEMP_MAX:g} C, so its tables are not an extrapolation.")

    @classmethod
    def parse(cls, name):
        form = "PROCESS_TEMPC_VvMM (for example tt_025C_1v80 or ss_n40C_1v28)"
        match = NAME_PATTERN.fullmatch(name)
        if match is None:
            raise ValueError(f"corner name {name!r} is not of the form {form}")

        process = match["process"]
        if process not in PROCESSES:
            raise ValueError(f"corner name {name!r} has process {process!r}, "
                             f"which is none of {', '.join(PROCESSES)}")

        if match["sign"]:
            temp = -float(match["cold"])
            if temp == 0:
                raise ValueError(f"corner name {name!r} gives a negative zero temperature")
        else:
            temp = float(match["temp"])

        vdd = float(f"{match['volts']}.{match['hundredths']}")
        if vdd == 0:
            raise ValueError(f"corner name {name!r} gives a supply of 0 V")

        return cls(name=name, process=process, vdd=vdd, temp=temp)


parse = Corner.parse
