#!/usr/bin/env python3
"""Model bench: block parameters and trip points of the model against the transistors."""

import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CHANNELS = 4
PATHS = ("n", "p")
POLARITIES = ("pos", "neg")
WORKERS = 3
VON_STEPS = 8
TRIP_STEPS = 7
CLEAR_STEPS = 8
MODEL_STEPS = 14

# Middle of the 50 ps edge of the step deck
STEP_EDGE = 10.025e-9

PARAMETERS = (
    [f"s_{path}{k}" for path in PATHS for k in range(1, CHANNELS + 1)]
    + [f"von_{path}{k}" for path in PATHS for k in range(1, CHANNELS + 1)]
    + [f"tau_{path}{k}" for path in PATHS for k in range(1, CHANNELS + 1)]
    + ["tau_rail", "v_por", "clear_delay", "clear_min", "release_delay"])

# Cells of the IP that the decks instantiate, and the leaves below the top level
DECK_CELLS = ("esd_tdc", "tdc_lshift")
LEAVES = ("tdc_rail", "tdc_ch1", "tdc_ch2", "tdc_ch3", "tdc_ch4", "tdc_lshift", "tdc_obuf")
FLAT_CHANNEL_NET = re.compile(r"\bxch[1-4]_\w", re.I)

TRIAL = re.compile(r"^trial (\w+) (\d+) (\S+) (\S+)$")
FAILURE = re.compile(r"^\s*error\b|timestep too small|aborted|no such vector|singular matrix"
                     r"|cannot open|could not find", re.I | re.M)

COMMON = """\
.csparam logic_level={vddl}
.nodeset v(xdut.rst)=0 v(xdut.por)=0 v(xdut.vddf)={vdd}
.ic v(xdut.xch1.qa)={vdd} v(xdut.q1)=0 v(xdut.xch2.qa)={vdd} v(xdut.q2)=0
.ic v(xdut.xch3.qa)={vdd} v(xdut.q3)=0 v(xdut.xch4.qa)={vdd} v(xdut.q4)=0
"""

STEP_DECK = """\
Divider shares and lags from a small fast step on VDD
Vsupply supply board PWL(0 {vdd} 10n {vdd} 10.05n {vdd+0.02})
Rvdd supply vdd 5
Rvss board 0 5
Vvddl vddl 0 {vddl}
Vclear clr 0 0
* self-test inputs held low
Xtie_dut test_dut vddl 0 sg13g2_tielo
Xdut vdd 0 vddl clr code1 code2 code3 code4 test_dut test_dut esd_tdc
""" + COMMON + """\
.save v(vdd) v(xdut.vddf) v(xdut.xch1.yn) v(xdut.xch2.yn) v(xdut.xch3.yn) v(xdut.xch4.yn)
+ v(xdut.xch1.xp) v(xdut.xch2.xp) v(xdut.xch3.xp) v(xdut.xch4.xp)

.control
set wr_singlescale
set wr_vecnames
tran 50p 2.1u 0 10n
wrdata step.txt v(vdd) v(xdut.vddf) v(xdut.xch1.yn) v(xdut.xch2.yn) v(xdut.xch3.yn) v(xdut.xch4.yn)
+ v(xdut.xch1.xp) v(xdut.xch2.xp) v(xdut.xch3.xp) v(xdut.xch4.xp)
.endc
.end
"""

VON_DECK = """\
Switching drive of each isolated sensing path under the benches' burst
Vsupply vdd 0 {vdd}
Vvddl vddl 0 {vddl}
Vclear clr 0 0
.csparam logic_level={vddl}

* One copy of the IP for the NMOS paths and one for the PMOS paths
* The burst source sits on the sensing gate's inner node, which ngspice joins to the flattened net
* of the same name, and the other path's gate is held at its own rail so that it stays off.
* self-test inputs held low
Xtie_nmos test_nmos vddl 0 sg13g2_tielo
Xnmos vdd 0 vddl clr ncode1 ncode2 ncode3 ncode4 test_nmos test_nmos esd_tdc
* self-test inputs held low
Xtie_pmos test_pmos vddl 0 sg13g2_tielo
Xpmos vdd 0 vddl clr pcode1 pcode2 pcode3 pcode4 test_pmos test_pmos esd_tdc
Vgate_n1 xnmos.xch1.yn 0 SIN(0 0 250meg 5n 5e7)
Vgate_n2 xnmos.xch2.yn 0 SIN(0 0 250meg 5n 5e7)
Vgate_n3 xnmos.xch3.yn 0 SIN(0 0 250meg 5n 5e7)
Vgate_n4 xnmos.xch4.yn 0 SIN(0 0 250meg 5n 5e7)
Vhold_n1 xnmos.xch1.xp vdd 0
Vhold_n2 xnmos.xch2.xp vdd 0
Vhold_n3 xnmos.xch3.xp vdd 0
Vhold_n4 xnmos.xch4.xp vdd 0
Vgate_p1 vdd xpmos.xch1.xp SIN(0 0 250meg 5n 5e7)
Vgate_p2 vdd xpmos.xch2.xp SIN(0 0 250meg 5n 5e7)
Vgate_p3 vdd xpmos.xch3.xp SIN(0 0 250meg 5n 5e7)
Vgate_p4 vdd xpmos.xch4.xp SIN(0 0 250meg 5n 5e7)
Vhold_p1 xpmos.xch1.yn 0 0
Vhold_p2 xpmos.xch2.yn 0 0
Vhold_p3 xpmos.xch3.yn 0 0
Vhold_p4 xpmos.xch4.yn 0 0

.nodeset v(xnmos.rst)=0 v(xnmos.por)=0 v(xnmos.vddf)={vdd}
.nodeset v(xpmos.rst)=0 v(xpmos.por)=0 v(xpmos.vddf)={vdd}
.ic v(xnmos.xch1.qa)={vdd} v(xnmos.q1)=0 v(xnmos.xch2.qa)={vdd} v(xnmos.q2)=0
.ic v(xnmos.xch3.qa)={vdd} v(xnmos.q3)=0 v(xnmos.xch4.qa)={vdd} v(xnmos.q4)=0
.ic v(xpmos.xch1.qa)={vdd} v(xpmos.q1)=0 v(xpmos.xch2.qa)={vdd} v(xpmos.q2)=0
.ic v(xpmos.xch3.qa)={vdd} v(xpmos.q3)=0 v(xpmos.xch4.qa)={vdd} v(xpmos.q4)=0
.save v(vdd) v(ncode1) v(ncode2) v(ncode3) v(ncode4) v(pcode1) v(pcode2) v(pcode3) v(pcode4)
+ v(xnmos.xch1.yn) v(xnmos.xch2.yn) v(xnmos.xch3.yn) v(xnmos.xch4.yn)
+ v(xpmos.xch1.xp) v(xpmos.xch2.xp) v(xpmos.xch3.xp) v(xpmos.xch4.xp)

.control
let steps = {steps}
let half_logic = logic_level / 2
let first_peak = exp(-0.05)
compose low values 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5
compose high values 1.5 1.5 1.5 1.5 1.5 1.5 1.5 1.5
let drive = 0
let peak = 0
let code = 0
let fired = 0
let middle = 0

* Halve the bracket of the peak gate drive of all eight paths in one run a step
let trial = 0
while trial lt steps
  let trial = trial + 1
  foreach k 1 2 3 4
    let drive = (low[$k - 1] + high[$k - 1]) / 2 / first_peak
    alter @vgate_n{$k}[sin] = [ 0 $&drive 250meg 5n 5e7 ]
    let drive = (low[$k + 3] + high[$k + 3]) / 2 / first_peak
    alter @vgate_p{$k}[sin] = [ 0 $&drive 250meg 5n 5e7 ]
  end
  destroy all
  tran 20p 45n 0 150p
  let last = length(time) - 1
  foreach k 1 2 3 4
    let peak = vecmax(v(xnmos.xch{$k}.yn))
    let code = v(ncode{$k})[last]
    let fired = code gt half_logic
    let middle = (low[$k - 1] + high[$k - 1]) / 2
    if fired
      let high[$k - 1] = middle
    else
      let low[$k - 1] = middle
    end
    if abs(code - half_logic) lt half_logic / 2
      echo "error: code of the NMOS path of channel $k between logic levels"
    end
    echo "trial von_n $k $&peak $&fired"
    let peak = vecmax(v(vdd) - v(xpmos.xch{$k}.xp))
    let code = v(pcode{$k})[last]
    let fired = code gt half_logic
    let middle = (low[$k + 3] + high[$k + 3]) / 2
    if fired
      let high[$k + 3] = middle
    else
      let low[$k + 3] = middle
    end
    if abs(code - half_logic) lt half_logic / 2
      echo "error: code of the PMOS path of channel $k between logic levels"
    end
    echo "trial von_p $k $&peak $&fired"
  end
end
.endc
.end
"""

CLEAR_DECK = """\
Clear delay, release and shortest clear through the shifter
Vsupply supply board {vdd}
Rvdd supply vdd 5
Rvss board 0 5
Vvddl vddl 0 {vddl}
Vclear clear 0 PULSE(0 {vddl} 20n 1n 1n 1u 10u)
Rclear clear clear_in 1k
Xclear clr clear_in vddl 0 sg13g2_buf_1
* self-test inputs held low
Xtie_dut test_dut vddl 0 sg13g2_tielo
Xdut vdd 0 vddl clr code1 code2 code3 code4 test_dut test_dut esd_tdc
""" + COMMON + """\
* Tighten chgtol to 1 fC, as in the arming benches, for the fast nodes of the shifter
* On a 1.8 V supply the first clear edge otherwise stopped on 'timestep too small' at node a.
.option chgtol=1e-15
.save v(clr) v(xdut.rst) v(xdut.vddf)

.control
set wr_singlescale
set wr_vecnames
* Create every vector before the first analysis, since destroy all takes those made after it.
let steps = {steps}
let level = logic_level
let low = 20n
let high = 1u
let width = 0
let width_ns = 0
let duration = 0
let risen = 0
let trial = 0

* Time a long clear
tran 100p 1.2u 0 1n
wrdata clear.txt v(clr) v(xdut.rst) v(xdut.vddf)

* Bisect the shortest clear that reaches rst
* The bracket reaches 1 us, because the filter's limited current charges d more slowly on
* a 1.8 V bank, where the extracted macro needed more than 400 ns.
while trial lt steps
  let trial = trial + 1
  let width = (low + high) / 2
  let duration = width + 150n
  alter @vclear[pulse] = [ 0 $&level 20n 1n 1n $&width 10u ]
  destroy all
  tran 100p $&duration 0 1n
  let risen = vecmax(v(xdut.rst)) gt vecmax(v(xdut.vddf)) / 2
  if risen
    let high = width
  else
    let low = width
  end
  * The source's edges are 1 ns, so its width at half level is the pulse width plus 1 ns.
  let width_ns = (width + 1n) * 1e9
  echo "trial clear_min 0 $&width_ns $&risen"
end
.endc
.end
"""

POR_DECK = """\
Release level of the power-on hold
* The ramp of vddf takes 10 us, so the hold sees no load but its own wires.
Vvddf vddf 0 PWL(0 0 10u {vdd})
Vvddl vddl 0 {vddl}
Vclear clr 0 0
Xshift vddf vddl 0 clr rst por tdc_lshift
.save v(vddf) v(por)

.control
set wr_singlescale
set wr_vecnames
tran 1n 10u 0 5n
wrdata por.txt v(vddf) v(por)
.endc
.end
"""

TRIP_DECK = """\
Transistor trip points by bisection of a burst on VDD
.include benches/board.inc

.control
compose trip values 1.0 1.2 1.45 1.75
let steps = {steps}
let half_logic = logic_level / 2
let drive = 0
let pin = 0
let code = 0
let fired = 0
let middle = 0

foreach polarity 1 -1
  if $polarity gt 0
    set group = tran_pos
  else
    set group = tran_neg
  end

  * Bracket 0.5 to 1.6 times nominal at the pins
  * A burst that dips first reaches its largest rise half a period later, 10% lower.
  let gain = 1.052 + 0.112 * ($polarity lt 0)
  let low = 0.5 * trip * gain
  let high = 1.6 * trip * gain

  * Halve every copy's bracket in one run a step
  let trial = 0
  while trial lt steps
    let trial = trial + 1
    foreach k 1 2 3 4
      let drive = $polarity * (low[$k - 1] + high[$k - 1]) / 2
      alter @v.xb{$k}.vburst_vdd[sin] = [ 0 $&drive 250meg 5n 5e7 ]
    end
    destroy all
    tran 20p 45n 0 150p
    let last = length(time) - 1
    foreach k 1 2 3 4
      let pin = vecmax(v(vdd$k)) - v(vdd$k)[0]
      let code = v(code$k)[last]
      let fired = code gt half_logic
      let middle = (low[$k - 1] + high[$k - 1]) / 2
      if fired
        let high[$k - 1] = middle
      else
        let low[$k - 1] = middle
      end
      if abs(code - half_logic) lt half_logic / 2
        echo "error: code of channel $k between logic levels"
      end
      echo "trial $group $k $&pin $&fired"
    end
  end
end
.endc
.end
"""


class BenchError(Exception):
    pass


# Waveforms

def read_table(text, source):
    """Return {vector: [values]} of a wrdata file written with one time column and vector names."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 3:
        raise BenchError(f"{source}: {max(len(rows) - 1, 0)} data rows")
    names = rows[0]
    if names[0] != "time" or len(set(names)) != len(names):
        raise BenchError(f"{source}: header is not a time column and distinct vectors: {' '.join(names)}")
    table = {name: [] for name in names}
    for number, words in enumerate(rows[1:], 2):
        if len(words) != len(names):
            raise BenchError(f"{source}:{number}: {len(words)} fields, expected {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{source}:{number}: not a number in {' '.join(words)}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{source}:{number}: not finite")
        for name, value in zip(names, values):
            table[name].append(value)
    times = table["time"]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f"{source}: time runs backwards")
    return table


def column(table, name, source):
    if name not in table:
        raise BenchError(f"{source}: no vector {name}")
    return table[name]


def value_at(times, values, moment):
    """Linear interpolation of values at moment, which must lie inside the record."""
    if not times[0] <= moment <= times[-1]:
        raise BenchError(f"{moment:g} s lies outside the record, {times[0]:g} to {times[-1]:g} s")
    for index in range(1, len(times)):
        if times[index] >= moment:
            earlier, later = times[index - 1], times[index]
            if later == earlier:
                return values[index]
            share = (moment - earlier) / (later - earlier)
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def crossing(times, values, level, rising, after=None):
    """Return the first time after `after` at which values pass level in the given direction."""
    for index in range(1, len(times)):
        if after is not None and times[index] <= after:
            continue
        before, now = values[index - 1], values[index]
        if (rising and before < level <= now) or (not rising and before > level >= now):
            share = (level - before) / (now - before)
            return times[index - 1] + share * (times[index] - times[index - 1])
    direction = "rises" if rising else "falls"
    raise BenchError(f"nothing {direction} through {level:g}")


def decay_fit(times, values, start, stop, origin):
    """Fit values = amplitude * exp(-(t - origin) / tau) over start to stop; return (amplitude, tau)."""
    points = [(t - origin, v) for t, v in zip(times, values) if start <= t <= stop]
    if len(points) < 8:
        raise BenchError(f"{len(points)} points between {start:g} and {stop:g} s, at least 8 are needed")
    if any(v <= 0 for _, v in points):
        raise BenchError("the response does not stay above its start value")
    count = len(points)
    mean_t = sum(t for t, _ in points) / count
    logs = [math.log(v) for _, v in points]
    mean_log = sum(logs) / count
    spread = sum((t - mean_t) ** 2 for t, _ in points)
    slope = sum((t - mean_t) * (y - mean_log) for (t, _), y in zip(points, logs)) / spread
    if slope >= 0:
        raise BenchError("the response does not decay")
    return math.exp(mean_log - slope * mean_t), -1.0 / slope


def step_parameters(table, source, edge=STEP_EDGE, rename=lambda name: name):
    """Shares, lags and the rail's time constant from the step deck's record.

    `rename` maps a vector name of the deck to the one that the simulated netlist wrote.
    """
    times = column(table, "time", source)
    vdd = column(table, "v(vdd)", source)
    before = edge - 1e-9
    step = value_at(times, vdd, edge + 100e-9) - value_at(times, vdd, before)
    if step <= 0:
        raise BenchError(f"{source}: VDD does not step up ({step:g} V)")

    def response(values, stop):
        rest = value_at(times, values, before)
        amplitude, tau = decay_fit(times, [v - rest for v in values], edge + 5e-9, edge + stop, edge)
        return amplitude / step, tau * 1e9

    params = {}
    try:
        for k in range(1, CHANNELS + 1):
            yn = column(table, rename(f"v(xdut.xch{k}.yn)"), source)
            xp = column(table, rename(f"v(xdut.xch{k}.xp)"), source)
            params[f"s_n{k}"], params[f"tau_n{k}"] = response(yn, 1e-6)
            params[f"s_p{k}"], params[f"tau_p{k}"] = response([a - b for a, b in zip(vdd, xp)], 1e-6)
        vddf = column(table, "v(xdut.vddf)", source)
        share, params["tau_rail"] = response([a - b for a, b in zip(vdd, vddf)], 300e-9)
    except BenchError as problem:
        raise BenchError(f"{source}: {problem}") from None
    if not 0.9 < share < 1.1:
        raise BenchError(f"{source}: vddf starts {share:.3f} of the step behind VDD, expected all of it")
    return params


def clear_parameters(table, logic_level, source):
    """Clear and release delays in ns from the record of one long clear."""
    times = column(table, "time", source)
    clr = column(table, "v(clr)", source)
    rst = column(table, "v(xdut.rst)", source)
    vddf = column(table, "v(xdut.vddf)", source)
    half_rail = vddf[0] / 2
    if rst[0] >= half_rail:
        raise BenchError(f"{source}: rst starts high")
    try:
        clr_rise = crossing(times, clr, logic_level / 2, True)
        rst_rise = crossing(times, rst, half_rail, True, clr_rise)
        clr_fall = crossing(times, clr, logic_level / 2, False, clr_rise)
        rst_fall = crossing(times, rst, half_rail, False, clr_fall)
    except BenchError as problem:
        raise BenchError(f"{source}: {problem}") from None
    if rst_rise > clr_fall:
        raise BenchError(f"{source}: rst rose only after clr fell")
    return {"clear_delay": (rst_rise - clr_rise) * 1e9, "release_delay": (rst_fall - clr_fall) * 1e9}


def por_level(table, logic_level, source):
    """vddf at which por releases on a slow ramp."""
    times = column(table, "time", source)
    vddf = column(table, "v(vddf)", source)
    por = column(table, "v(por)", source)
    if por[0] < logic_level / 2:
        raise BenchError(f"{source}: por starts low")
    try:
        return value_at(times, vddf, crossing(times, por, logic_level / 2, False))
    except BenchError as problem:
        raise BenchError(f"{source}: {problem}") from None


# Logs and bisections

def check_log(text, source):
    match = FAILURE.search(text)
    if match:
        line = text[text.rfind("\n", 0, match.start()) + 1:].split("\n", 1)[0]
        raise BenchError(f"{source}: {line.strip()}")


def read_trials(text, source):
    """Return {(group, index): [(value, fired)]} from 'trial GROUP INDEX VALUE 0|1' lines."""
    trials = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("trial"):
            continue
        match = TRIAL.match(line.strip())
        if not match:
            raise BenchError(f"{source}:{number}: unreadable trial: {line.strip()}")
        group, index, value, fired = match.groups()
        try:
            number_value = float(value)
        except ValueError:
            raise BenchError(f"{source}:{number}: not a number: {value}") from None
        if not math.isfinite(number_value):
            raise BenchError(f"{source}:{number}: not finite: {value}")
        if fired not in ("0", "1"):
            raise BenchError(f"{source}:{number}: outcome is neither 0 nor 1: {fired}")
        trials.setdefault((group, int(index)), []).append((number_value, fired == "1"))
    return trials


def expect_trials(trials, groups, indices, count, source):
    for group in groups:
        for index in indices:
            found = len(trials.get((group, index), []))
            if found != count:
                raise BenchError(f"{source}: {found} trials of {group} {index}, expected {count}")


def threshold(trials, source):
    """Midway between the highest value that left the latch clear and the lowest that set it."""
    fired = [value for value, outcome in trials if outcome]
    clear = [value for value, outcome in trials if not outcome]
    if not fired:
        raise BenchError(f"{source}: never set, the threshold is above the bracket")
    if not clear:
        raise BenchError(f"{source}: never clear, the threshold is below the bracket")
    if max(clear) >= min(fired):
        raise BenchError(f"{source}: clear at {max(clear):g} but set at {min(fired):g}")
    return (max(clear) + min(fired)) / 2


def trip_points(trials, prefix, source):
    """Return {(polarity, channel): trip point} for the groups PREFIX_pos and PREFIX_neg."""
    return {(polarity, k): threshold(trials[(f"{prefix}_{polarity}", k)],
                                     f"{source}, {prefix}_{polarity} channel {k}")
            for polarity in POLARITIES for k in range(1, CHANNELS + 1)}


def worst_error(model, transistor):
    """Return (largest |model/transistor - 1| in percent, its key)."""
    if not model or set(model) != set(transistor):
        raise BenchError("the model and the transistors have different trip points")
    errors = {}
    for key, value in transistor.items():
        if not value > 0:
            raise BenchError(f"transistor trip point {key} is {value}")
        errors[key] = abs(model[key] / value - 1) * 100
    key = max(errors, key=errors.get)
    return errors[key], key


def format_params(params):
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise BenchError(f"no value for {' '.join(missing)}")
    return "".join(f"{name} {params[name]:.6g}\n" for name in PARAMETERS)


# Netlist views

def logical_lines(text):
    """Join continuation lines and drop comment lines."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(text, source):
    """Return {name: [lines of its body]} of every subcircuit that the netlist defines."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None or len(words) < 2:
                raise BenchError(f"{source}: unreadable .subckt line: {line}")
            if words[1] in found:
                raise BenchError(f"{source}: subcircuit {words[1]} is defined twice")
            current = words[1]
            found[current] = []
        elif words[0] == ".ends":
            if current is None:
                raise BenchError(f"{source}: .ends with no .subckt")
            current = None
        elif current is not None:
            found[current].append(line)
    if current is not None:
        raise BenchError(f"{source}: subcircuit {current} has no .ends")
    return found


def instance_model(line):
    """Subcircuit name of an X line, or None for any other line."""
    words = [word for word in line.lower().split() if "=" not in word]
    if len(words) < 2 or not words[0].startswith("x"):
        return None
    return words[-1]


def macro_view(text, source):
    """How the netlist holds esd_tdc: None where it is absent, "hierarchical" or "flat"."""
    found = subcircuits(text, source)
    if "esd_tdc" not in found:
        return None
    models = {instance_model(line) for line in found["esd_tdc"]}
    if models & set(LEAVES):
        return "hierarchical"
    if any(FLAT_CHANNEL_NET.search(line) for line in found["esd_tdc"]):
        return "flat"
    raise BenchError(f"{source}: esd_tdc holds neither a leaf instance nor a flattened channel net")


def netlist_plan(text, source):
    """Return the view of esd_tdc and the cells that the decks must take from ip/."""
    view = macro_view(text, source)
    defined = subcircuits(text, source)
    return view, [cell for cell in DECK_CELLS if cell not in defined]


def top_instances(text, model):
    """Names of the top-level instances of `model` in a deck."""
    names = []
    depth = 0
    for line in logical_lines(text):
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif depth == 0 and instance_model(line) == model:
            names.append(keyword)
    return names


def flatten_paths(text, instances):
    """Rename the inner paths of the given IP instances as in a flat extraction.

    xdut.xch1.qa becomes xdut.xch1_qa, while a net of the top level (xdut.vddf) keeps its name.
    A path may carry ngspice's loop variables, as in xnmos.xch{$k}.yn.
    """
    if not instances:
        return text
    names = "|".join(re.escape(name) for name in sorted(instances, key=len, reverse=True))
    pattern = re.compile(r"(?<![\w.@])(" + names + r")\.([\w{}$]+(?:\.[\w{}$]+)+)", re.I)
    return pattern.sub(lambda match: match.group(1) + "." + match.group(2).replace(".", "_"), text)


# Runs

def inline_benches(text):
    """Put the text of every included file of benches/ in place of its .include line."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("benches/"):
            path = ROOT / words[1]
            if not path.is_file():
                raise BenchError(f"{words[1]} is missing")
            lines.extend(inline_benches(path.read_text()).splitlines())
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def deck_text(template, header, netlist, view=None, schematic=(), **values):
    """Put the corner's header, the netlist and the cells that it lacks below the deck's title line.

    With a flat macro (view "flat") every inner path of a top-level esd_tdc is renamed to the
    extraction's net.
    """
    text = inline_benches(template.replace("{steps}", str(values.get("steps", 0))))
    if view == "flat":
        text = flatten_paths(text, top_instances(text, "esd_tdc"))
    title, body = text.split("\n", 1)
    includes = [f".include {header}", f".include {netlist}"]
    includes += [f".include {ROOT}/ip/{cell}.spice" for cell in schematic]
    return "\n".join([title] + includes + [body])


def write_spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
        f"osdi {osdi}/psp103.osdi\nosdi {osdi}/r3_cmc.osdi\n")


def run_program(command, folder, log_name):
    """Run one simulator, wait for it, and return (exit code, CPU seconds, wall seconds)."""
    started = time.monotonic()
    with open(folder / log_name, "w") as log:
        process = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime, time.monotonic() - started


def run_deck(folder, name):
    code, cpu, wall = run_program(["ngspice", "-b", f"{name}.sp"], folder, f"{name}.log")
    print(f"model: {name} deck finished with exit code {code}, {cpu:.1f} s CPU, {wall:.1f} s wall",
          flush=True)
    return code


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDL")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {' '.join(missing)}")
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDL"]))


def simulate(folder, header, netlist):
    """Run the five decks, at most three at once, longest first.

    Return the logs and the view of the macro in the netlist.
    """
    view, schematic = netlist_plan(Path(netlist).read_text(errors="replace"), Path(netlist).name)
    print(f"model: esd_tdc in the netlist is {view or 'absent'}", flush=True)
    for cell in schematic:
        print(f"model: {cell} is not in the netlist, the decks take ip/{cell}.spice", flush=True)

    # Write the decks
    options = {"view": view, "schematic": schematic}
    decks = {
        "tran": deck_text(TRIP_DECK, header, netlist, steps=TRIP_STEPS, **options),
        "von": deck_text(VON_DECK, header, netlist, steps=VON_STEPS, **options),
        "step": deck_text(STEP_DECK, header, netlist, **options),
        "clear": deck_text(CLEAR_DECK, header, netlist, steps=CLEAR_STEPS, **options),
        "por": deck_text(POR_DECK, header, netlist, **options),
    }
    write_spiceinit(folder)
    for name, text in decks.items():
        (folder / f"{name}.sp").write_text(text)

    # Run them
    print(f"model: running {len(decks)} decks in {folder}, {WORKERS} at once", flush=True)
    with ThreadPoolExecutor(WORKERS) as pool:
        codes = dict(zip(decks, pool.map(lambda name: run_deck(folder, name), decks)))
    failed = [name for name, code in codes.items() if code != 0]
    if failed:
        raise BenchError(f"ngspice failed on {' '.join(failed)}, see the logs in {folder}")
    logs = {}
    for name in decks:
        logs[name] = (folder / f"{name}.log").read_text(errors="replace")
        check_log(logs[name], f"{name}.log")
    return logs, view


def read_file(path):
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    return path.read_text(errors="replace")


def measure(folder, logs, logic_level, view=None):
    """Model parameters from the block runs."""
    def rename(name):
        return flatten_paths(name, ["xdut"]) if view == "flat" else name

    params = step_parameters(read_table(read_file(folder / "step.txt"), "step.txt"), "step.txt",
                             rename=rename)

    trials = read_trials(logs["von"], "von.log")
    expect_trials(trials, ("von_n", "von_p"), range(1, CHANNELS + 1), VON_STEPS, "von.log")
    for path in PATHS:
        for k in range(1, CHANNELS + 1):
            params[f"von_{path}{k}"] = threshold(trials[(f"von_{path}", k)], f"von.log, von_{path}{k}")

    params.update(clear_parameters(read_table(read_file(folder / "clear.txt"), "clear.txt"),
                                   logic_level, "clear.txt"))
    trials = read_trials(logs["clear"], "clear.log")
    expect_trials(trials, ("clear_min",), (0,), CLEAR_STEPS, "clear.log")
    params["clear_min"] = threshold(trials[("clear_min", 0)], "clear.log, clear_min")

    params["v_por"] = por_level(read_table(read_file(folder / "por.txt"), "por.txt"), logic_level,
                                "por.txt")
    return params


def run_model(folder, vdd):
    """Bisect the model's trip points in Icarus with the parameters of this run."""
    binary = folder / "model_trip.vvp"
    sources = [str(ROOT / "benches/model_trip.sv"), str(ROOT / "rtl/esd_tdc_model.sv")]
    code, _, _ = run_program(["iverilog", "-g2012", "-s", "model_trip", "-o", str(binary)] + sources,
                             folder, "iverilog.log")
    if code != 0:
        raise BenchError(f"iverilog failed, see {folder / 'iverilog.log'}")
    code, cpu, wall = run_program(["vvp", "-n", str(binary), f"+model_params={folder / 'model_params.txt'}",
                                   f"+vdd={vdd}", f"+steps={MODEL_STEPS}"], folder, "model.log")
    print(f"model: Icarus run finished with exit code {code}, {cpu:.1f} s CPU, {wall:.1f} s wall",
          flush=True)
    text = read_file(folder / "model.log")
    if code != 0:
        raise BenchError(f"vvp failed, see {folder / 'model.log'}")
    check_log(text, "model.log")
    return text


def main():
    started = time.monotonic()
    try:
        folder, header, netlist, vdd, logic_level = environment()
        logs, view = simulate(folder, header, netlist)

        # Write the parameters of this corner
        params = measure(folder, logs, logic_level, view)
        (folder / "model_params.txt").write_text(format_params(params))
        for name in PARAMETERS:
            print(f"{name} = {params[name]:.6g}")

        # Compare the trip points of the transistors and the model
        trials = read_trials(logs["tran"], "tran.log")
        expect_trials(trials, ("tran_pos", "tran_neg"), range(1, CHANNELS + 1), TRIP_STEPS, "tran.log")
        transistor = trip_points(trials, "tran", "tran.log")

        trials = read_trials(run_model(folder, vdd), "model.log")
        expect_trials(trials, ("model_pos", "model_neg"), range(1, CHANNELS + 1), MODEL_STEPS, "model.log")
        model = trip_points(trials, "model", "model.log")

        for polarity in POLARITIES:
            for k in range(1, CHANNELS + 1):
                print(f"trip_model_{polarity}_ch{k}_v = {model[(polarity, k)]:.5g}")
                print(f"trip_transistor_{polarity}_ch{k}_v = {transistor[(polarity, k)]:.5g}")
        error, (polarity, k) = worst_error(model, transistor)
        print(f"model: largest difference in channel {k}, {polarity} burst")
        print(f"trip_error_pct = {error:.4g}")
    except (BenchError, OSError, ValueError) as problem:
        print(f"model: error: {problem}", flush=True)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model: {usage.ru_utime + usage.ru_stime:.0f} s CPU in the simulators, "
          f"{time.monotonic() - started:.0f} s wall")
    return 0


if __name__ == "__main__":
    sys.exit(main())
