"""Input-referred noise density of the trimmed filter at 3 MHz, from .noise."""

import re

import filter
from filter import figure

BODY = """vsig sig 0 dc 0 ac 1
.control
noise v(outp, outn) vsig lin 1 3meg 3meg
setplot noise1
let irn = inoise_spectrum
print irn
.endc
"""


def main():
    code, _ = filter.trimmed()
    log = filter.simulate("noise", filter.deck(f"aarband noise at code {code}", BODY, code))
    found = re.findall(r"^irn\s*=\s*(\S+)", log, re.M)
    if not found:
        raise RuntimeError("the noise run printed no input-referred density")
    figure("code", code)
    figure("irn_nv", float(found[-1]) * 1e9)


if __name__ == "__main__":
    main()
