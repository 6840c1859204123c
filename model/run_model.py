"""Servo model bench"""
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import servo_model  # noqa: E402

SERVO_TOP = ROOT / "netlist" / "servo_bias.spice"
TEST_LOAD = ROOT / "bench" / "lna_load.spice"
OSDI_MODULES = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")
TABLE_CODES = (0, 8, 16, 24, 32, 40, 48, 56, 63)
NOISE_CODES = (0, 32, 63)
DAC_CODES = (0, 1, 2, 4, 8, 16, 32, 63)
VCE_STEP = -0.02
PMOS_AVT_V_UM = 4.5e-3
HBT_AREA_SIGMA = 0.1
# The kit's thermal node reports NaN for the core's dummy units, which carry no current, so that
# message is left to the finiteness checks on every number read back. A transient operating point
# counts as a failure, since it can leave the limiter's hold latch undecided.
FATAL = re.compile(r"\berror\b|timestep too small|aborted|no convergence|failed|transient op", re.I)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


# Environment and ngspice

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP",
             "SIGNOFF_VDD", "SIGNOFF_VCC", "SIGNOFF_VDDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"missing environment: {', '.join(missing)}")
    setting = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VCC", "SIGNOFF_VDDD"):
        setting[name] = parse_number(setting[name], name)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(setting[name]).is_file():
            raise BenchError(f"{name} names no file: {setting[name]}")
    return setting


def parse_number(text, name):
    try:
        value = float(text)
    except ValueError as error:
        raise BenchError(f"{name} is not a number: {text!r}") from error
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite: {text!r}")
    return value


def write_spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for module in OSDI_MODULES:
        path = osdi / f"{module}.osdi"
        if not path.is_file():
            raise BenchError(f"missing OSDI module {path}")
        lines.append(f"osdi {path}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(folder, name, text):
    """Run one deck in the bench folder and return its log, failing on any simulator error."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"model: running {deck.name}", flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError("ngspice is not on the path") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited with {result.returncode}, see {name}.log")
    for line in log.splitlines():
        if FATAL.search(line) and not line.startswith("OSDI(debug)"):
            raise BenchError(f"{deck.name}: {line.strip()}")
    return log


def figures(log, deck, names):
    """Numbers that a deck echoed as 'name = value'."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise BenchError(f"{deck}: no '{name} = ...' in the log")
        values[name] = parse_number(found[name], f"{deck} {name}")
    return values


def read_table(path, columns):
    """Columns of a wrdata table written with wr_vecnames and wr_singlescale."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"missing table {path}") from error
    if len(lines) < 2:
        raise BenchError(f"empty table {path}")
    header = lines[0]
    try:
        data = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise BenchError(f"{path}: unparsed number: {error}") from error
    if data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: ragged or non-finite table")
    table = {"sweep": data[:, 0]}
    for index, name in enumerate(header):
        table[name.lower()] = data[:, index]
    for column in columns:
        if column.lower() not in table:
            raise BenchError(f"{path}: no column {column}")
    return table


def crossing(x, y, target):
    """x where a rising y first reaches target, interpolated in log y."""
    y = np.asarray(y)
    above = np.nonzero(y >= target)[0]
    if len(above) == 0 or above[0] == 0:
        raise BenchError(f"sweep does not reach {target:.4g} from below")
    high = above[0]
    low = high - 1
    fraction = (math.log(target) - math.log(y[low])) / (math.log(y[high]) - math.log(y[low]))
    return x[low] + fraction * (x[high] - x[low])


def at(x, y, point):
    return float(np.interp(point, x, y))


# Netlist geometry

def subckt_lines(path, name):
    lines, inside = [], False
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == name
        elif keyword == ".ends":
            inside = False
        elif inside:
            lines.append(line)
    if not lines:
        raise BenchError(f"no subcircuit {name} in {path}")
    return lines


def instance_sizes(line):
    sizes = {}
    for field in line.split("$")[0].split():
        if "=" in field:
            key, value = field.split("=", 1)
            sizes[key.lower()] = value
    return sizes


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    if not match or match.group(2).lower() not in scale:
        raise BenchError(f"cannot read the size {text!r}")
    return float(match.group(1)) * scale[match.group(2).lower()]


def device_line(lines, name, model):
    for line in lines:
        fields = line.split()
        if fields[0].lower() == name.lower() and model in line.lower():
            return line
    raise BenchError(f"no {model} instance {name}")


def pmos_area_um2(line):
    sizes = instance_sizes(line)
    return spice_number(sizes["w"]) * spice_number(sizes["l"]) * spice_number(sizes.get("m", "1")) * 1e12


def source_area_um2(lines, drain_net):
    """Gate area of the DAC's sources on drain_net, summed over its units."""
    total = 0.0
    for line in lines:
        fields = line.split("$")[0].split()
        if len(fields) < 6 or fields[5].lower() != "sg13_hv_pmos":
            continue
        drain, gate, source = (field.lower() for field in fields[1:4])
        if gate == "vbp" and {drain, source} == {drain_net.lower(), "vdd"}:
            total += pmos_area_um2(line)
    if total == 0:
        raise BenchError(f"no DAC source on {drain_net}")
    return total


def geometry(netlist):
    """Sizes that the model takes from the netlists: DAC sources, R_ER and C_F."""
    dac = subckt_lines(netlist, "dac")
    core = subckt_lines(netlist, "core")
    top = subckt_lines(SERVO_TOP, "servo_analog")
    resistors = [line for line in core if " rsil " in f" {line.lower()} "]
    if len(resistors) != 1:
        raise BenchError(f"expected one rsil (R_ER) in the core, found {len(resistors)}")
    r_er = instance_sizes(resistors[0])
    c_f = instance_sizes(device_line(top, "XCF", "cap_cmim"))
    return {
        "reference_area_um2": source_area_um2(dac, "REFMID"),
        "offset_area_um2": source_area_um2(dac, "OFFSET"),
        "bit_areas_um2": [source_area_um2(dac, f"SOURCE{bit}") for bit in range(servo_model.BIT_COUNT)],
        "r_er": f"w={r_er['w']} l={r_er['l']}" + (f" m={r_er['m']}" if "m" in r_er else ""),
        "c_f": f"w={c_f['w']} l={c_f['l']}" + (f" m={c_f['m']}" if "m" in c_f else ""),
    }


# Decks

def preamble(title, setting, top=False, load=False):
    lines = [title, f".include {setting['SIGNOFF_HEADER']}", f".include {setting['SIGNOFF_NETLIST']}"]
    if top:
        lines.append(f".include {SERVO_TOP}")
    if load:
        lines.append(f".include {TEST_LOAD}")
    return "\n".join(lines) + "\n"


def switch_gates(code_source):
    """Switch gates driven through 1 kohm at VDDD levels, as the dc bench drives them."""
    lines = []
    for bit in range(servo_model.BIT_COUNT):
        weight = 2 ** bit
        lines.append(f"BD{bit} d{bit}_source 0 V = {{vddd}} * (floor((v({code_source}) + 0.25) / {weight})"
                     f" - 2 * floor((v({code_source}) + 0.25) / {2 * weight}))")
        lines.append(f"BDB{bit} db{bit}_source 0 V = {{vddd}} - v(d{bit}_source)")
        lines.append(f"RD{bit} d{bit}_source d{bit} 1k")
        lines.append(f"RDB{bit} db{bit}_source db{bit} 1k")
    return "\n".join(lines) + "\n"


def sweep_range(temperature):
    """Base voltages that span 10 to 200 uA a unit from -40 to 125 C."""
    low = 0.62 - 0.0014 * (temperature - 27)
    return low, low + 0.30


def passives_deck(setting, sizes):
    return preamble("Core resistors, R_ER and C_F", setting) + f"""
* Core lightly biased, since the kit's thermal node returns NaN in a device with no current.
* Each resistor is read from the change of current for a 10 mV step across it.
VRAIL vcc 0 {{vcc}}
VBIAS bias 0 0.5
VTAP tap 0 0.5
VREPLICABASE rbase 0 0.5
VLNABASE lna_b 0 0.5
XCORE bias tap rbase vcc lna_b vcc 0 0 core

* R_ER and C_F as drawn
VRER rer 0 1m
XRER rer 0 0 rsil {sizes['r_er']}
VCF cf 0 dc 0 ac 1
XCF cf 0 cap_cmim {sizes['c_f']}

.option rshunt=1e12

.control
op
let start = i(vbias)
set bias_start = "$&start"
let start = i(vlnabase)
set lna_start = "$&start"
let start = i(vreplicabase)
set replica_start = "$&start"
let r_er = 1m / abs(i(vrer))
echo "r_er = $&r_er"
alter vtap dc = 0.51
op
let r_f = 10m / abs(i(vbias) - $bias_start)
let r_bl = 10m / abs(i(vlnabase) - $lna_start)
echo "r_f = $&r_f"
echo "r_bl = $&r_bl"
alter vbias dc = 0.51
op
let r_br = 10m / abs(i(vreplicabase) - $replica_start)
echo "r_br = $&r_br"
ac lin 1 600meg 600meg
let c_f = abs(imag(i(vcf))) / (2 * pi * 600e6)
echo "c_f = $&c_f"
.endc
.end
"""


def hbt_deck(setting):
    low, high = sweep_range(setting["SIGNOFF_TEMP"])
    return preamble("One npn13G2 unit, hot, cold and 1 K warmer", setting) + f"""
VRAIL rail 0 {{vcc}}
VBASE base 0 {low}

* self-heating on
VHOTB base hot_b 0
VHOTC rail hot_c 0
XHOT hot_c hot_b 0 0 npn13G2 Nx=1

* self-heating off, and off at 1 K above the bench
VCOLDB base cold_b 0
VCOLDC rail cold_c 0
XCOLD cold_c cold_b 0 0 npn13G2 Nx=1 selft=0
VWARMB base warm_b 0
VWARMC rail warm_c 0
XWARM warm_c warm_b 0 0 npn13G2 Nx=1 selft=0 dtemp=1

.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
dc vbase {low:.4f} {high:.4f} 0.5m
wrdata hbt_vcc.txt i(vhotc) i(vhotb) v(xhot.t) i(vcoldc) i(vcoldb) i(vwarmc)
alter vrail dc = {setting['SIGNOFF_VCC'] + VCE_STEP:.6f}
dc vbase {low:.4f} {high:.4f} 0.5m
wrdata hbt_step.txt i(vhotc) i(vhotb) v(xhot.t) i(vcoldc) i(vcoldb) i(vwarmc)
.endc
.end
"""


def core_deck(setting):
    low, high = sweep_range(setting["SIGNOFF_TEMP"])
    return preamble("Core with its test load, replica collector at VCC", setting, load=True) + f"""
VRAIL vcc 0 {{vcc}}
VREPLICA vcc vcol 0
VBIAS bias 0 {low}
XCORE bias tap rbase vcol lna_b lna_c lna_e 0 core
XLOAD lna_b lna_c lna_e vcc rfin 0 lna_load
VRF rfin 0 0

* Tie every node to ground through 1 Tohm, as the dc bench does for the R_BR chain.
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
dc vbias {low:.4f} {high + 0.05:.4f} 0.5m
wrdata core.txt i(vreplica) i(v.xload.vsense) v(rbase) v(lna_b) i(vbias)
.endc
.end
"""


def base_deck(setting, levels):
    runs = []
    for code, level in zip(NOISE_CODES, levels):
        runs.append(f"""alter vbias dc = {level:.6f}
ac dec 20 100meg 6g
wrdata base_code{code}.txt real(v(lna_b)) imag(v(lna_b))
ac lin 1 600meg 600meg
let z_real = real(v(lna_b))
let z_imag = imag(v(lna_b))
echo "z_real_code{code} = $&z_real"
echo "z_imag_code{code} = $&z_imag"
""")
    return preamble("LNA base node impedance with the tap at AC ground", setting, load=True) + f"""
VRAIL vcc 0 {{vcc}}
VREPLICA vcc vcol 0
VBIAS bias 0 0.8
XCORE bias tap rbase vcol lna_b lna_c lna_e 0 core
XLOAD lna_b lna_c lna_e vcc rfin 0 lna_load
VRF rfin 0 0

* Hold the tap at AC ground so that R_BL alone loads the base node.
CTAP tap 0 1
IPROBE 0 lna_b dc 0 ac 1

.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
{"".join(runs)}.endc
.end
"""


def dac_deck(setting):
    codes = " ".join(str(code) for code in DAC_CODES)
    return preamble("DAC through the limiter into a collector held at VCC", setting) + f"""
VSUPPLY vdd 0 {{vdd}}
VRAIL vcc 0 {{vcc}}
IREFERENCE iref 0 10u
RREFERENCE iref 0 1g
VCODE code 0 0
{switch_gates("code")}
XDAC vdd 0 iref d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 dacout vbp dac
VLOGIC vddd 0 {{vddd}}
VRUN run 0 {{vddd}}
VOFF off 0 0
XLIM vdd vcc 0 dacout vcol vbp hold run off vddd limiter
VCOLLECTOR vcc vcol 0
CHOLD hold 0 20f

* Start the hold line released, as it is once the servo runs.
.nodeset v(hold)=0

.control
foreach code {codes}
  alter vcode dc = $code
  op
  let current = -i(vcollector)
  let hold = v(hold)
  let level = v(dacout)
  echo "dac_code$code = $&current"
  echo "hold_code$code = $&hold"
  echo "dacout_code$code = $&level"
end

* Reference overdrive from a 1% step of I_REF at code 0
alter vcode dc = 0
alter ireference dc = 9.95u
op
let low = v(vdd) - v(vbp)
set low = "$&low"
alter ireference dc = 10.05u
op
let high = v(vdd) - v(vbp)
let gm_over_id = 0.01 / (high - $low)
echo "gm_over_id = $&gm_over_id"
.endc
.end
"""


def ota_deck(setting, load):
    return preamble("OTA offset, gain, output impedance and noise", setting) + f"""
VSUPPLY vdd 0 {{vdd}}
VRAIL vcc 0 {{vcc}}

* DAC at code 0 for the OTA's PMOS bias
IREFERENCE iref 0 10u
RREFERENCE iref 0 1g
VCODE code 0 0
{switch_gates("code")}
VDACOUT dacout 0 {{vcc}}
XDAC vdd 0 iref d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 dacout vbp dac

* OTA released, INN at VCC, INP closed at DC only so that OUT meets the target
VHOLD hold 0 0
VTARGET target 0 0.85
EFEED feed vcc target out 1
RFEED feed inp 1g
CFEED inp 0 1
ILOAD out 0 {load:.4g}
IPROBE 0 out dc 0 ac 1
VLOGIC vddd 0 {{vddd}}
VOFF off 0 0
XOTA vdd 0 inp vcc out vbp hold off vddd ota

.control
set wr_singlescale
set wr_vecnames
dc vtarget 0.6 1.1 0.01
let input = v(inp) - v(vcc)
wrdata ota_output.txt v(out) input
dc iload 0 30u 1u
let input = v(inp) - v(vcc)
wrdata ota_load.txt v(out) input
ac dec 20 100meg 6g
wrdata ota_impedance.txt real(v(out)) imag(v(out))
alter @iprobe[acmag] = 0
alter @vrail[acmag] = 1
noise v(out) vrail dec 20 100meg 7g
setplot previous
wrdata ota_noise.txt onoise_spectrum
.endc
.end
"""


def servo_deck(setting):
    code = servo_model.CODE_CHECKED
    return preamble(f"Whole analog servo at code {code}", setting, top=True, load=True) + f"""
VSUPPLY vdd_source 0 {{vdd}}
RSUPPLY vdd_source vdd 0.5
VCOLLECTOR vcc 0 {{vcc}}
IREFERENCE iref 0 10u
RREFERENCE iref 0 1g
CREFERENCE iref 0 1p
VCODE code 0 {code}
{switch_gates("code")}
VLOGIC vddd 0 {{vddd}}
VRUN run 0 {{vddd}}
VOFF off 0 0
XSERVO vdd vcc 0 iref d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 lna_b lna_c lna_e run off vddd servo_analog
XLOAD lna_b lna_c lna_e vcc rfin 0 lna_load
VRF rfin 0 0

* Tie every node to ground through 1 Tohm, as the dc bench does for the R_BR chain.
.option rshunt=1e12

.control
op
let current = i(v.xload.vsense)
let ideal = 250e-6 + {code} * 4.75e-3 / 63
let error = 100 * (current - ideal) / ideal
let offset = v(xservo.vcol) - v(vcc)
let level = v(xservo.bias)
echo "ilna = $&current"
echo "error_pct = $&error"
echo "collector_offset = $&offset"
echo "bias_level = $&level"
.endc
.end
"""


# Parameters from the block runs

def passive_values(folder, setting, sizes):
    log = run_deck(folder, "passives", passives_deck(setting, sizes))
    values = figures(log, "passives", ("r_f", "r_bl", "r_br", "r_er", "c_f"))
    values.update(lna_emitter_ohm=0.15, lna_collector_ohm=6.0)
    return values


def hbt_values(folder, setting, targets):
    """Unit tables at each target current: V_BE, its slope, beta, thermal terms, Early and avalanche."""
    run_deck(folder, "hbt", hbt_deck(setting))
    columns = ("sweep", "i(vhotc)", "i(vhotb)", "v(xhot.t)", "i(vcoldc)", "i(vcoldb)", "i(vwarmc)")
    base = read_table(folder / "hbt_vcc.txt", columns)
    step = read_table(folder / "hbt_step.txt", columns)
    vcc = setting["SIGNOFF_VCC"]
    sweep = base["sweep"]
    result = {key: [] for key in servo_model.REQUIRED["hbt"]}
    for current in targets:
        v_hot = crossing(sweep, base["i(vhotc)"], current)
        v_hot_step = crossing(sweep, step["i(vhotc)"], current)
        v_cold = crossing(sweep, base["i(vcoldc)"], current)
        v_cold_step = crossing(sweep, step["i(vcoldc)"], current)
        v_warm = crossing(sweep, base["i(vwarmc)"], current)
        slope = (crossing(sweep, base["i(vhotc)"], current * 1.01)
                 - crossing(sweep, base["i(vhotc)"], current / 1.01)) / (2 * math.log(1.01))
        cold_slope = (crossing(sweep, base["i(vcoldc)"], current * 1.01)
                      - crossing(sweep, base["i(vcoldc)"], current / 1.01)) / (2 * math.log(1.01))
        base_hot = at(sweep, base["i(vhotb)"], v_hot)
        base_hot_step = at(sweep, step["i(vhotb)"], v_hot_step)
        base_cold = at(sweep, base["i(vcoldb)"], v_cold)
        base_cold_step = at(sweep, step["i(vcoldb)"], v_cold_step)
        rise = at(sweep, base["v(xhot.t)"], v_hot)
        avalanche = -(base_cold_step - base_cold) / VCE_STEP / current
        early_conductance = -(v_cold_step - v_cold) / VCE_STEP / cold_slope - avalanche
        if early_conductance <= 0:
            raise BenchError(f"no Early effect left at {current:.3g} A: {early_conductance:.3g} per V")
        result["currents"].append(current)
        result["vbe"].append(v_hot)
        result["slope"].append(slope)
        result["beta"].append(current / base_hot)
        result["thermal_resistance"].append(rise / (current * vcc + base_hot * v_hot))
        result["vbe_tempco"].append(v_warm - v_cold)
        result["early_voltage"].append(1 / early_conductance)
        result["avalanche_slope"].append(avalanche)
        result["base_heating_slope"].append((base_hot_step - base_hot) / VCE_STEP + avalanche * current)
        result["vce_slope"].append((v_hot_step - v_hot) / VCE_STEP)
    return result


def core_values(folder, setting, targets, r_br, r_lna):
    """Replica-to-LNA ratio and base drops at each replica current, for the core check."""
    run_deck(folder, "core", core_deck(setting))
    table = read_table(folder / "core.txt", ("sweep", "i(vreplica)", "i(v.xload.vsense)", "v(rbase)",
                                             "v(lna_b)"))
    sweep = table["sweep"]
    result = {"currents": [], "ratio": [], "drop_replica": [], "drop_lna": [], "v_bias": []}
    for current in targets:
        level = crossing(sweep, table["i(vreplica)"], current)
        result["currents"].append(current)
        result["v_bias"].append(level)
        result["ratio"].append(at(sweep, table["i(v.xload.vsense)"], level) / current)
        result["drop_replica"].append(level - at(sweep, table["v(rbase)"], level))
        result["drop_lna"].append(level - at(sweep, table["v(lna_b)"], level))
    result["beta_replica"] = [c * r_br / d for c, d in zip(result["currents"], result["drop_replica"])]
    result["beta_lna"] = [c * ratio * r_lna / d for c, ratio, d in
                          zip(result["currents"], result["ratio"], result["drop_lna"])]
    return result


def base_node_values(folder, setting, core, reference_current):
    levels = []
    for code in NOISE_CODES:
        current = float(servo_model.ideal_dac_current(code, reference_current))
        levels.append(float(np.interp(math.log(current), np.log(core["currents"]), core["v_bias"])))
    log = run_deck(folder, "base", base_deck(setting, levels))
    rows_real, rows_imag, frequencies = [], [], None
    for code in NOISE_CODES:
        table = read_table(folder / f"base_code{code}.txt", ("frequency", "real(v(lna_b))", "imag(v(lna_b))"))
        spot = figures(log, "base", (f"z_real_code{code}", f"z_imag_code{code}"))
        grid = np.append(table["frequency"], servo_model.NOISE_FREQUENCY)
        order = np.argsort(grid)
        rows_real.append(list(np.append(table["real(v(lna_b))"], spot[f"z_real_code{code}"])[order]))
        rows_imag.append(list(np.append(table["imag(v(lna_b))"], spot[f"z_imag_code{code}"])[order]))
        frequencies = list(grid[order])
    return {"codes": list(NOISE_CODES), "frequencies": frequencies, "impedance_real": rows_real,
            "impedance_imag": rows_imag}


def dac_values(folder, setting, sizes):
    log = run_deck(folder, "dac", dac_deck(setting))
    names = [f"{kind}_code{code}" for code in DAC_CODES for kind in ("dac", "hold", "dacout")]
    values = figures(log, "dac", names + ["gm_over_id"])
    for code in DAC_CODES:
        if values[f"hold_code{code}"] > 0.2:
            raise BenchError(f"dac: the limiter stayed held at code {code}")
    offset = values["dac_code0"]
    bits = [values[f"dac_code{2 ** bit}"] - offset for bit in range(servo_model.BIT_COUNT)]
    return {
        "reference_current": 10e-6,
        "offset_current": offset,
        "bit_currents": bits,
        "gm_over_id": values["gm_over_id"],
        "reference_area_um2": sizes["reference_area_um2"],
        "offset_area_um2": sizes["offset_area_um2"],
        "bit_areas_um2": sizes["bit_areas_um2"],
        "code63_current": values["dac_code63"],
        "dacout_code32": values["dacout_code32"],
    }


def ota_values(folder, setting, level, load):
    """Offset at the code-32 output level and load, gain to the output and load, and the noise source."""
    run_deck(folder, "ota", ota_deck(setting, load))
    output = read_table(folder / "ota_output.txt", ("v(out)", "input"))
    loaded = read_table(folder / "ota_load.txt", ("sweep", "input"))
    impedance = read_table(folder / "ota_impedance.txt", ("frequency", "real(v(out))", "imag(v(out))"))
    noise = read_table(folder / "ota_noise.txt", ("frequency", "onoise_spectrum"))
    order = np.argsort(output["v(out)"])
    out, needed = output["v(out)"][order], output["input"][order]
    if not out[0] < level < out[-1]:
        raise BenchError(f"ota: output sweep {out[0]:.3f} to {out[-1]:.3f} V misses {level:.3f} V")
    offset = at(out, needed, level)
    gain_slope = (at(out, needed, level + 0.02) - at(out, needed, level - 0.02)) / 0.04
    load_sensitivity = (at(loaded["sweep"], loaded["input"], load + 2e-6)
                        - at(loaded["sweep"], loaded["input"], load - 2e-6)) / 4e-6
    if gain_slope <= 0:
        raise BenchError(f"ota: no positive DC gain at {level:.3f} V ({gain_slope:.3g} V of input per volt)")
    frequencies = impedance["frequency"]
    if noise["frequency"][0] > frequencies[0] * (1 + 1e-9) or noise["frequency"][-1] < frequencies[-1]:
        raise BenchError("ota: the noise sweep does not cover the impedance sweep")
    density = np.exp(np.interp(np.log(frequencies), np.log(noise["frequency"]), np.log(noise["onoise_spectrum"])))
    return {
        "offset": offset,
        "reference_output": level,
        "gain_dc": 1 / gain_slope,
        "reference_load": load,
        "load_sensitivity": load_sensitivity,
        "frequencies": list(frequencies),
        "noise": list(density),
        "output_impedance_real": list(impedance["real(v(out))"]),
        "output_impedance_imag": list(impedance["imag(v(out))"]),
    }


def servo_values(folder, setting):
    log = run_deck(folder, "servo", servo_deck(setting))
    values = figures(log, "servo", ("ilna", "error_pct", "collector_offset", "bias_level"))
    offset = values["collector_offset"]
    if abs(offset) > 10e-3:
        raise BenchError(f"servo: the collector sits {offset * 1e3:.1f} mV from VCC, out of regulation")
    print(f"model: transistor level at code {servo_model.CODE_CHECKED}, LNA {values['ilna'] * 1e3:.5f} mA, "
          f"collector {offset * 1e3:+.4f} mV above VCC, OTA output {values['bias_level']:.4f} V", flush=True)
    return values


# Report

def report(model, core, spice, parameters):
    code = servo_model.CODE_CHECKED
    passives = parameters["passives"]
    print("model: core check, replica-to-LNA ratio and base drops against the core run")
    for current, ratio, drop_replica, drop_lna in zip(core["currents"], core["ratio"], core["drop_replica"],
                                                     core["drop_lna"]):
        solved = model.lna_current(current)
        model_replica = solved["replica"]["base"] * passives["r_br"]
        model_lna = solved["base"] * (passives["r_f"] + passives["r_bl"])
        print(f"model:   I_R {current * 1e6:7.2f} uA  ratio {solved['ratio']:.4f} (core {ratio:.4f})  drops "
              f"{model_replica * 1e3:.2f}/{model_lna * 1e3:.2f} mV (core {drop_replica * 1e3:.2f}/"
              f"{drop_lna * 1e3:.2f} mV)")

    offset_error, bit_errors = servo_model.unit_ratio_errors(parameters["dac"]["offset_current"],
                                                             parameters["dac"]["bit_currents"],
                                                             parameters["dac"]["reference_current"])
    print(f"model: DAC unit ratios, offset {offset_error:+.3f} %, bits 0 to 5 "
          + ", ".join(f"{value:+.3f}" for value in bit_errors) + " %")
    print(f"model: DAC at code 63, {model.dac_current(63) * 1e6:.4f} uA from the offset and bits, "
          f"{parameters['dac']['code63_current'] * 1e6:.4f} uA simulated")
    replica = model.lna_current(model.dac_current(code))
    print(f"model: code {code}, replica output resistance {model.output_resistance(code) / 1e3:.1f} kohm, "
          f"loop DC gain {model.loop_gain(code):.3g}, collector {replica['shift'] * 1e3:+.4f} mV above VCC, "
          f"LNA V_CE {(replica['vce'] - replica['replica']['vce']) * 1e3:+.2f} mV from the replica's")

    print(f"model: error at code {code} by term as each is added, in percentage points")
    for name, value in model.contributions(code).items():
        print(f"model:   {name:13s} {value:+.4f}")

    noise = {}
    for noise_code in NOISE_CODES:
        noise[noise_code] = model.bias_noise(noise_code, servo_model.NOISE_FREQUENCY)
        shares = {key: value[0] * 1e9 for key, value in noise[noise_code].items()}
        print(f"model: bias noise at 600 MHz, code {noise_code}: R_BL {shares['r_bl']:.4f}, R_F {shares['r_f']:.4f},"
              f" OTA {shares['ota']:.4f}, total {shares['total']:.4f} nV/rtHz")

    summary = model.summary()
    model_error = summary["errors"][code]
    print(f"model_error_code0_pct = {summary['errors'][0]:.5g}")
    print(f"model_error_code63_pct = {summary['errors'][63]:.5g}")
    print(f"model_error_max_pct = {summary['error_max_pct']:.5g}")
    print(f"model_step_min_lsb = {summary['step_min_lsb']:.5g}")
    print(f"model_inl_max_lsb = {float(np.max(np.abs(summary['inl']))):.5g}")
    print(f"model_dnl_max_lsb = {float(np.max(np.abs(summary['dnl']))):.5g}")
    print(f"model_noise_code0_nv = {noise[0]['total'][0] * 1e9:.5g}")
    print(f"model_noise_code63_nv = {noise[63]['total'][0] * 1e9:.5g}")
    print(f"model_error_code32_pct = {model_error:.5g}")
    print(f"spice_error_code32_pct = {spice['error_pct']:.5g}")
    print(f"agreement_pp = {abs(model_error - spice['error_pct']):.5g}")


def main():
    setting = environment()
    folder = Path(setting["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    print(f"model: corner {setting['SIGNOFF_CORNER']}, {setting['SIGNOFF_TEMP']:g} C, "
          f"VDD {setting['SIGNOFF_VDD']:g} V, VCC {setting['SIGNOFF_VCC']:g} V", flush=True)

    # Block runs
    sizes = geometry(setting["SIGNOFF_NETLIST"])
    passives = passive_values(folder, setting, sizes)
    dac = dac_values(folder, setting, sizes)
    targets = [float(servo_model.ideal_dac_current(code, dac["reference_current"])) for code in TABLE_CODES]
    hbt = hbt_values(folder, setting, targets)
    core = core_values(folder, setting, targets, passives["r_br"], passives["r_f"] + passives["r_bl"])
    base_node = base_node_values(folder, setting, core, dac["reference_current"])
    code_current = float(servo_model.ideal_dac_current(servo_model.CODE_CHECKED, dac["reference_current"]))
    level = float(np.interp(math.log(code_current), np.log(core["currents"]), core["v_bias"]))
    load = code_current * (1 + servo_model.LNA_UNITS) / float(np.interp(math.log(code_current),
                                                                         np.log(hbt["currents"]), hbt["beta"]))
    ota = ota_values(folder, setting, level, load)

    # Parameter file
    parameters = {
        "corner": {"name": setting["SIGNOFF_CORNER"], "temperature_c": setting["SIGNOFF_TEMP"],
                   "vcc": setting["SIGNOFF_VCC"], "vdd": setting["SIGNOFF_VDD"], "vddd": setting["SIGNOFF_VDDD"]},
        "dac": dac,
        "passives": passives,
        "hbt": hbt,
        "ota": ota,
        "base_node": base_node,
        "core": core,
        "mismatch": {"pmos_avt_v_um": PMOS_AVT_V_UM, "hbt_area_sigma": HBT_AREA_SIGMA},
    }
    path = folder / "servo_parameters.json"
    path.write_text(json.dumps(parameters, indent=1))
    print(f"model: parameters written to {path}", flush=True)
    model = servo_model.ServoModel(servo_model.load_parameters(path))

    # Transistor level at code 32
    spice = servo_values(folder, setting)
    report(model, core, spice, parameters)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, servo_model.ParameterError, ValueError) as error:
        print(f"model: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
