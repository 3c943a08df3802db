"""Block decks of the error and noise model, each run at the corner that signoff sets."""

import re

from filter import ROOT, trim

CODES = 32
NETWORKS = {"highpass": "hp_network", "lowpass_low_q": "lpl_network", "lowpass_high_q": "lph_network"}


def buffer_cell(section):
    """The buffer cell that a section's netlist instantiates, so each block run uses the section's own."""
    path = ROOT / "spice" / f"{section}.spice"
    cells = re.findall(r"^xbuf\s.*\s(\S+)\s*$", path.read_text(), re.M | re.I)
    if len(cells) != 1:
        raise ValueError(f"{path} has {len(cells)} buffer instances, not one")
    return cells[0]


# vtune from 0, where the unit is its resistor alone, to the supply
UNIT_STEP_V = 0.01
UNIT_HZ = 3e6
UNIT_BAND_HZ = (0.5e6, 20e6)
UNIT_POINTS_PER_DECADE = 10

# one square of each size that the networks draw, and two more to part area from edge
MIM_SIDES = (10.0, 40.0)

SUPPLY = """vdd vdd 0 dc {vdd}
ibench vdd ibias dc 10u
"""

# unused bias lines sink from vdd, as in the filter
BIAS = "xbias ibias vcm vdd vdd vdd vdd vdd vdd {tune} vdd 0 bias\n"


def lines(title, header, body, temp=None, supply=None):
    parts = [f"* {title}", header]
    if temp is not None:
        parts.append(f".temp {temp}")
    if supply is not None:
        body = body.replace("{vdd}", f"{supply:g}")
    parts += [body, ".end", ""]
    return "\n".join(parts)


UNIT = """vdd vdd 0 dc {{vdd}}
ibench vdd ibias dc 10u
{bias}
* one unit at rest about vcm, driven at a, in each direction of a small drain-source voltage, because
* at exactly 0 V the channel's charge partition flips from one point of the sweep to the next
eha ha 0 vcm 0 1
ehb hb 0 vcm 0 1
va a ha dc 0.5m ac 1
vb b hb dc -0.5m
vt vt 0 dc 0
xunit a b vt 0 rtune
var ar ha dc -0.5m ac 1
vbr br hb dc 0.5m
xreverse ar br vt 0 rtune

.control
let vt_now = 0
while vt_now <= {vdd} + 1e-6
  alter vt dc = $&vt_now
  ac dec {points} {start} {stop}
  let w = 2 * pi * frequency
  let y11 = -(i(va) + i(var)) / 2
  let y21 = -(i(vb) + i(vbr)) / 2
  let g_across = -real(y21)
  let c_across = -imag(y21) / w
  let g_end = real(y11 + y21)
  let c_end = imag(y11 + y21) / w
  let f_now = real(frequency)
  let k = 0
  while k < length(f_now)
    let f_k = f_now[k]
    let ga_k = g_across[k]
    let ca_k = c_across[k]
    let ge_k = g_end[k]
    let ce_k = c_end[k]
    echo unit $&vt_now $&f_k $&ga_k $&ca_k $&ge_k $&ce_k
    let k = k + 1
  end
  let vt_now = vt_now + {step}
end
.endc
"""


def unit(header, vdd, temp=None, supply=None):
    start, stop = UNIT_BAND_HZ
    body = UNIT.format(bias=BIAS.format(tune="vdd"), step=UNIT_STEP_V, points=UNIT_POINTS_PER_DECADE,
                       start=start, stop=stop, vdd=vdd)
    return lines("rtune unit against vtune", header, body, temp, supply)


TUNING = """vdd vdd 0 dc {{vdd}}
ibench vdd ibias dc 10u
{bias}
.param code=16
.include {root}/benches/trim_pins.sp
.include {root}/spice/tuning.spice
xtuning trim4 trim3 trim2 trim1 trim0 vcm vtune ib_tune vdd 0 tuning

.control
let code = 0
while code < {codes}
  alterparam code=$&code
  reset
  op
  let ratio = (v(xtuning.tap) - v(xtuning.bottom)) / (v(xtuning.xbridge.top) - v(xtuning.bottom))
  let error_mv = 1e3 * (v(xtuning.upper) - v(xtuning.tap))
  echo code $&code $&v(vtune) $&ratio $&error_mv $&v(vcm)
  let code = code + 1
end
.endc
"""


def tuning(header, temp=None, supply=None):
    body = TUNING.format(bias=BIAS.format(tune="ib_tune"), root=ROOT, codes=CODES)
    return lines("tuning cell at every code", header, body, temp, supply)


MIM = """* squares of cap_mim_m3_1 driven at ac, bottom plates held
{squares}
.control
ac lin 1 {hz} {hz}
{prints}
.endc
"""


def mim(header, sides, temp=None, supply=None):
    squares, prints = [], []
    for index, side in enumerate(sides):
        squares.append(f"vm{index} m{index} 0 dc 0 ac 1\nxc{index} m{index} 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}")
        prints.append(f"let c{index} = -imag(i(vm{index})) / (2 * pi * {UNIT_HZ})\necho mim {side} $&c{index}")
    body = MIM.format(squares="\n".join(squares), prints="\n".join(prints), hz=UNIT_HZ)
    return lines("cap_mim_m3_1 against its side", header, body, temp, supply)


# each buffer with its own section's network as load: one copy with its feedback pins held at ac
# for the open loop, one closed as a follower for its input admittance and noise
BUFFER_SECTION = """
* {section}
xnet_o_{tag} vcm vcm in_o_{tag}p in_o_{tag}n load_o_{tag}p load_o_{tag}n vtune vcm 0 {network}
vsense_o_{tag}p out_o_{tag}p load_o_{tag}p dc 0
vsense_o_{tag}n out_o_{tag}n load_o_{tag}n dc 0
einp_o_{tag} in_o_{tag}p vcm drive 0 0.5
einn_o_{tag} in_o_{tag}n vcm drive 0 -0.5
xbuf_o_{tag} in_o_{tag}p in_o_{tag}n fb_o_{tag}p fb_o_{tag}n out_o_{tag}p out_o_{tag}n cmc_o_{tag} ib_{tag} vdd 0 {cell}
xcm_o_{tag} out_o_{tag}p out_o_{tag}n vcm cmc_o_{tag} ib_{tag} vdd 0 cmfb
lfb_o_{tag}p out_o_{tag}p fb_o_{tag}p 1g
lfb_o_{tag}n out_o_{tag}n fb_o_{tag}n 1g
cfb_o_{tag}p fb_o_{tag}p 0 1
cfb_o_{tag}n fb_o_{tag}n 0 1
iinj_{tag}p 0 out_o_{tag}p dc 0 ac 0
iinj_{tag}n 0 out_o_{tag}n dc 0 ac 0 180

xnet_f_{tag} vcm vcm in_f_{tag}p in_f_{tag}n out_f_{tag}p out_f_{tag}n vtune vcm 0 {network}
vin_f_{tag}p in_f_{tag}p buf_f_{tag}p dc 0
vin_f_{tag}n in_f_{tag}n buf_f_{tag}n dc 0
einp_f_{tag} in_f_{tag}p vcm drive 0 0.5
einn_f_{tag} in_f_{tag}n vcm drive 0 -0.5
xbuf_f_{tag} buf_f_{tag}p buf_f_{tag}n out_f_{tag}p out_f_{tag}n out_f_{tag}p out_f_{tag}n cmc_f_{tag} ib_f_{tag} vdd 0 {cell}
xcm_f_{tag} out_f_{tag}p out_f_{tag}n vcm cmc_f_{tag} ib_f_{tag} vdd 0 cmfb
"""

BUFFER = """vdd vdd 0 dc {{vdd}}

* every buffer takes its own bias line, so the open and closed copies have a bias cell each; as in
* the filter, each buffer shares its bias net with its cmfb
ibench vdd ibias dc 10u
xbias ibias vcm ib_hp ib_lpl ib_lph ib_hp ib_lpl ib_lph vdd vdd 0 bias
ibench_f vdd ibias_f dc 10u
xbias_f ibias_f vcm_f ib_f_hp ib_f_lpl ib_f_lph ib_f_hp ib_f_lpl ib_f_lph vdd vdd 0 bias
.include {root}/spice/hp_network.spice
.include {root}/spice/lpl_network.spice
.include {root}/spice/lph_network.spice
vtune vtune 0 dc {vtune}
vdrive drive 0 dc 0 ac 1
{sections}
.control
ac dec 40 100 1g
{open_lets}
{follower_lets}
alter vdrive acmag = 0
{inject_on}
ac dec 40 100 1g
{impedance_lets}
{writes}
{noises}
.endc
"""


def buffer(header, vtune, temp=None, supply=None, folder="."):
    """One deck: each section's buffer open and closed. It writes, for each section tag, the
    open-loop gain and output impedance over frequency and the follower's input admittance."""
    tags = {"highpass": "hp", "lowpass_low_q": "lpl", "lowpass_high_q": "lph"}
    sections = "".join(BUFFER_SECTION.format(section=section, tag=tag, network=NETWORKS[section],
                                             cell=buffer_cell(section))
                       for section, tag in tags.items())
    open_lets, follower_lets, inject_on, impedance_lets, writes, noises = [], [], [], [], [], []
    for index, tag in enumerate(tags.values()):
        noises.append(f"noise v(out_f_{tag}p, out_f_{tag}n) vdrive lin 1 {UNIT_HZ} {UNIT_HZ}\n"
                      f"echo noise {tag} $&inoise_spectrum")
        open_lets.append(f"let vside_{tag} = (v(out_o_{tag}p) - v(out_o_{tag}n)) / 2\n"
                         f"let iside_{tag} = (i(vsense_o_{tag}p) - i(vsense_o_{tag}n)) / 2")
        follower_lets.append(f"let yin_{tag} = i(vin_f_{tag}p) / v(in_f_{tag}p, vcm)")
        inject_on.append(f"alter iinj_{tag}p acmag = 1\nalter iinj_{tag}n acmag = 1")
        impedance_lets.append(
            f"let zout_{tag} = (v(out_o_{tag}p) - v(out_o_{tag}n)) / 2 / (1 - (i(vsense_o_{tag}p) - i(vsense_o_{tag}n)) / 2)\n"
            f"let gain_{tag} = (ac1.vside_{tag} + zout_{tag} * ac1.iside_{tag}) / 0.5\n"
            f"let yin_{tag} = ac1.yin_{tag}")
        writes.append(f"wrdata {folder}/buffer_{tag}.data gain_{tag} zout_{tag} yin_{tag}")
    body = BUFFER.format(root=ROOT, vtune=vtune, sections=sections, open_lets="\n".join(open_lets),
                         follower_lets="\n".join(follower_lets), inject_on="\n".join(inject_on),
                         impedance_lets="\n".join(impedance_lets), writes="\n".join(writes),
                         noises="\n".join(noises))
    return lines("each buffer open and closed with its own section as load", header, body, temp, supply)


# the band that the centre needs at code 16 over the corners, with room for the planted faults' shift
# (their edges reached 1.81 and 6.03 MHz); every other code takes it scaled by its tap ratio
FILTER_BAND_HZ = (1.2e6, 8e6)
FILTER_POINTS_PER_DECADE = 30

FILTER_CODE = """alterparam code={code}
reset
ac dec {points} {start:.6g} {stop:.6g}
let gain = vdb(outp, outn)
wrdata {folder}/filter_code{code} gain
echo filter {code}
"""


def filter_band(code):
    ratios = trim.checked_table()
    scale = ratios[code] / ratios[trim.MEASURED_CODE]
    return tuple(float(f"{edge * scale:.6g}") for edge in FILTER_BAND_HZ)


def filter_body(folder, codes=None):
    steps = []
    for code in (range(CODES) if codes is None else codes):
        start, stop = filter_band(code)
        steps.append(FILTER_CODE.format(code=code, points=FILTER_POINTS_PER_DECADE, start=start, stop=stop,
                                        folder=folder))
    return "vsig sig 0 dc 0 ac 1\n.control\n" + "".join(steps) + ".endc\n"


NOISE_BAND_HZ = (0.5e6, 10e6)

# a swept noise run makes a spectrum plot and an integrated one and leaves the second current,
# so the sweep runs first and its spectrum is picked by name
NOISE = """vsig sig 0 dc 0 ac 1
.control
noise v(outp, outn) vsig dec 20 {start} {stop}
setplot noise1
let density = inoise_spectrum
wrdata {folder}/noise_density density
noise v(outp, outn) vsig lin 1 {hz} {hz}
let irn = inoise_spectrum
print irn
.endc
"""


def noise_body(folder):
    start, stop = NOISE_BAND_HZ
    return NOISE.format(hz=UNIT_HZ, start=start, stop=stop, folder=folder)
