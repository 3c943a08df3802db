"""Loop gain of every feedback loop of the trimmed filter, opened by double injection on the filter's own netlists.

Each buffer's differential and common-mode loops are judged at the code in use and at codes 0 and 31,
and the two tuning loops at code 16 and at the code in use, where the bridge balances.
"""

import argparse

import filter
from filter import ROOT, figure, header, measure, rest

BUFFER_CODES = (0, 31)
TUNING_CODE = 16
SWEEP = "dec 20 10k 1g"
TUNING_SWEEP = "dec 20 10 100meg"

# section, its drive nets (x) and the nets that they drive (y)
SECTIONS = {"highpass": ("hp", "hx", "hy"), "lowpass_low_q": ("lpl", "lx", "ly"), "lowpass_high_q": ("lph", "qx", "out")}

NETLIST = """* aarband stability at code {code}
{header}
.include "{root}/spice/aarband.spice"
.param code={code}
.include "{root}/benches/source.sp"
vdd vdd 0 dc {{vdd}}
ibench vdd ibias dc 10u
vsig sig 0 dc 0

* every buffer loop opened between its drive (x) and the net that it drives (y), with a 0 V source and a current into y
xdut inp inn hxp hxn hyp hyn lxp lxn lyp lyn qxp qxn outp outn vtune vcm ib_tune ibias vdd 0 aarband_core
cloadp outp 0 2p
cloadn outn 0 2p
{openings}

* the tuning cell in its three parts, opened at vtune and at the bridge follower's gate
xbridge trim4 trim3 trim2 trim1 trim0 vtune upper tap middle drive bottom vdd 0 tuning_bridge
xmiddle vcm middle dx ib_tune vdd 0 tuneamp
vmn drive dx dc 0 ac 0
imn 0 drive dc 0 ac 0
xservo upper tap vtx bottom ib_tune vdd 0 tuning_servo
vtn vtune vtx dc 0 ac 0
itn 0 vtune dc 0 ac 0

.control
op
let vtune_rest = v(vtune)
let bridge_rest_mv = 1000 * (v(upper) - v(tap))
print vtune_rest bridge_rest_mv
{analyses}
.endc
.end
"""

OPENING = """v{name}p {y}p {x}p dc 0 ac 0
v{name}n {y}n {x}n dc 0 ac 0
i{name}p 0 {y}p dc 0 ac 0
i{name}n 0 {y}n dc 0 ac 0"""

# differential then common mode: voltage injection gives Tv, current injection Ti
BUFFER_LOOPS = """alter v{name}p acmag = 0.5
alter v{name}n acmag = 0.5
alter v{name}n acphase = 180
ac {sweep}
let tv = -(v({x}p) - v({x}n)) / (v({y}p) - v({y}n))
wrdata {tag}_tv.data tv
alter v{name}p acmag = 0
alter v{name}n acmag = 0
alter i{name}p acmag = 1
alter i{name}n acmag = 1
alter i{name}n acphase = 180
ac {sweep}
let ti = (i(v{name}p) - i(v{name}n)) / (2 - i(v{name}p) + i(v{name}n))
wrdata {tag}_ti.data ti
alter i{name}n acphase = 0
ac {sweep}
let ti = (i(v{name}p) + i(v{name}n)) / (2 - i(v{name}p) - i(v{name}n))
wrdata {tag}_cm_ti.data ti
alter i{name}p acmag = 0
alter i{name}n acmag = 0
alter v{name}p acmag = 0.5
alter v{name}n acmag = 0.5
alter v{name}n acphase = 0
ac {sweep}
let tv = -(v({x}p) + v({x}n)) / (v({y}p) + v({y}n))
wrdata {tag}_cm_tv.data tv
alter v{name}p acmag = 0
alter v{name}n acmag = 0
"""

SINGLE_LOOP = """alter v{name} acmag = 1
ac {sweep}
let tv = -v({x}) / v({y})
wrdata {tag}_tv.data tv
alter v{name} acmag = 0
alter i{name} acmag = 1
ac {sweep}
let ti = i(v{name}) / (1 - i(v{name}))
wrdata {tag}_ti.data ti
alter i{name} acmag = 0
"""

TUNING_LOOPS = {"tuning": ("tn", "vtx", "vtune"), "bridge_middle": ("mn", "dx", "drive")}


def run(code, buffers, tuning, judged=tuple(SECTIONS)):
    openings = "\n".join(OPENING.format(name=name, x=x, y=y) for name, x, y in SECTIONS.values())
    analyses = []
    if buffers:
        for section in judged:
            name, x, y = SECTIONS[section]
            analyses.append(BUFFER_LOOPS.format(name=name, x=x, y=y, sweep=SWEEP, tag=f"{section}_code{code}"))
    if tuning:
        for loop, (name, x, y) in TUNING_LOOPS.items():
            analyses.append(SINGLE_LOOP.format(name=name, x=x, y=y, sweep=TUNING_SWEEP, tag=f"{loop}_code{code}"))
    text = NETLIST.format(code=code, header=header(), root=ROOT, openings=openings, analyses="\n".join(analyses))
    return filter.simulate(f"stability_code{code}", text)


def margin(tag):
    freq, tv_real, tv_imag = measure.read_columns(filter.folder() / f"{tag}_tv.data", 3)
    check, ti_real, ti_imag = measure.read_columns(filter.folder() / f"{tag}_ti.data", 3)
    if freq.size != check.size or abs(freq / check - 1).max() > 1e-9:
        raise RuntimeError(f"{tag}: the two injections were swept at different frequencies")
    return measure.phase_margin(freq, measure.middlebrook(tv_real + 1j * tv_imag, ti_real + 1j * ti_imag))


UNMEASURED = []


def report(loop, code, tag):
    # a loop without a margin prints no figure of its own and is counted in unmeasured_loops, whose row
    # fails the corner, so the other loops of the run keep their figures
    try:
        degrees, crossover = margin(tag)
    except ValueError as error:
        UNMEASURED.append(f"{loop} at code {code} has no phase margin: {error}")
        print(UNMEASURED[-1])
        return
    figure(f"{loop}_deg", degrees)
    figure(f"{loop}_code{code}_deg", degrees)
    figure(f"{loop}_code{code}_crossover_hz", crossover)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--section", choices=list(SECTIONS), help="judge this section's two loops alone, "
                        "as buffer_deg and cmfb_deg, without the tuning loops")
    args = parser.parse_args()

    code, _ = filter.trimmed()
    figure("code", code)
    judged = (args.section,) if args.section else tuple(SECTIONS)
    codes = {code, *BUFFER_CODES} if args.section else {code, TUNING_CODE, *BUFFER_CODES}
    for run_code in sorted(codes):
        buffers = run_code in (code, *BUFFER_CODES)
        tuning = not args.section and run_code in (code, TUNING_CODE)
        log = run(run_code, buffers, tuning, judged)
        figure(f"vtune_code{run_code}_v", rest(log, "vtune_rest"))
        figure(f"bridge_error_code{run_code}_mv", rest(log, "bridge_rest_mv"))
        if buffers:
            for section in judged:
                names = ("buffer", "cmfb") if args.section else (section, f"{section}_cm")
                report(names[0], run_code, f"{section}_code{run_code}")
                report(names[1], run_code, f"{section}_code{run_code}_cm")
        if tuning:
            for loop in TUNING_LOOPS:
                report(loop, run_code, f"{loop}_code{run_code}")
    figure("unmeasured_loops", len(UNMEASURED))


if __name__ == "__main__":
    main()
