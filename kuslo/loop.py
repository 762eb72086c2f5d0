"""The closed transistor loop: its deck and its measurements."""

import numpy as np

from kuslo import model, spice, wave

REFERENCE_HZ = 125e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
DIVIDE = 32
# Gear, because trapezoidal steps can ring at the varactor model's inner node,
# which has no capacitance of its own and a 0.7 ps time constant. At the 1.2 V
# swing, gear at 5 ps still overflowed that model's cosh in loop and VCO runs at
# every corner, and tighter tolerances moved the frequency by 0.4%. At 2.5 ps
# none overflowed, and gear reads the VCO about 0.1% slow, the same in the loop
# as in its own VCO runs.
STEP = 2.5e-12
METHOD = "gear"
# The closed-loop deck itself runs trap at 5 ps, half the steps, from a 4 mV tank kick so that
# the tank grows over about 3 ns. With 100 mV the operating point put 22 mA through each coil
# half, the tank reached a 2.5 V peak within 80 ps, and trap overflowed the varactor's cosh in
# 3 of 24 starts at typ. At normal tolerances trap at 5 ps and gear at 2.5 ps read the VCO
# within 0.05 MHz and the loop's PFD errors within 0.2 ps, so the lock point of the gear VCO
# runs holds. A start that still overflows (2 of 24 at slow) is run again with trtol=1, which
# passed all 24 there, then as gear at 2.5 ps, and last as trap at 5 ps with xmu=0.4. With the
# twelve-finger pair the fast deck overflowed at every undamped setting tried (trap at 5 ps at
# 12 to 85 ns, with trtol=1 at 4 to 67 ns, gear at 2.5 ps at 128 to 140 ns, trap at 2.5 ps
# with trtol=1 at 396 ns, gear at 2.5 ps with trtol=1 once at 537 ns and once not), and trap
# with xmu at 0.4 or below ran the whole microsecond in each of five decks. Its damping reads
# the fast tank 17% low and 1.3 MHz high against gear at 2.5 ps (35 ns runs), and the fast
# loop at it settled 46.5 mV under the gear runs' lock point (CI run), so it is the last level.
# Tighter Newton tolerances are not used, because reltol=1e-4 reads the VCO about 2.7 MHz fast.
DECK_LEVELS = (("trap", 5e-12, ""), ("trap", 5e-12, "trtol=1"), ("gear", 2.5e-12, ""), ("trap", 5e-12, "xmu=0.4"))
# KLU reads the same waveforms as the default Sparse solver (div_clk edges within 0.1 fs over
# 20 ns of the loop deck) for 15% less CPU on the loop and 5% on a VCO run. It breaks .noise,
# so it goes on transient decks only.
SOLVER = "klu"
LOCK_CYCLES = 32
FINAL_CYCLES = 8
# cycles averaged at each end of the lock window for its drift
DRIFT_CYCLES = 8
EDGE = 50e-12
# From DIVIDER_STATE the first div_clk edge came at 4.4 to 4.8 ns at every corner.
FIRST_EDGE_RUN = 10e-9
KICK = 0.002

PROBES = ["v(ref_in)", "v(div_clk)", "v(xpll.vctrl)", "v(xpll.vc1)", "v(up_late)", "v(dn_late)",
          "v(vctrl_high)", "v(vctrl_low)", "i(vsupply)", "i(vibias_meter)"]


DIVIDER_STATE = 15


def cml_state(positive, negative, level):
    high, low = "{vdd}", "{vdd-0.6}"
    return f"v({positive})={high if level > 0 else low} v({negative})={low if level > 0 else high}"


def logic(level):
    return "{vdd}" if level else "0"


def start_state(state=DIVIDER_STATE):
    """.ic lines that set every divider latch, so that the first div_clk edge comes state VCO cycles after the first.

    The first cml_div2 output toggles on each falling input crossing, and each
    later stage on the rising edge of the one before, so state is a binary
    count: bit 0 is the first CML stage (1 when its output starts low), bit 1
    the second (1 when it starts high), bits 2 to 4 the TSPC stages (1 when
    the output starts high).
    """
    first, second, *tspc = [(state >> bit) & 1 for bit in range(5)]
    first_level = 1 if first == 0 else -1
    second_level = 1 if second else -1
    second_master = -second_level if first_level > 0 else second_level
    lines = [
        ".ic " + cml_state("xpll.div2_p", "xpll.div2_n", first_level) + " " + cml_state("xpll.xdiv1.mp", "xpll.xdiv1.mn", first_level),
        ".ic " + cml_state("xpll.div4_p", "xpll.div4_n", second_level) + " " + cml_state("xpll.xdiv2.mp", "xpll.xdiv2.mn", second_master),
        # the coupling capacitors of the second stage hold the first stage's state
        f".ic v(xpll.xdiv2.ckp)={{0.64*vdd{0.24 * first_level:+.2f}}} v(xpll.xdiv2.ckn)={{0.64*vdd{-0.24 * first_level:+.2f}}}",
    ]
    clock = 1 if second_level > 0 else 0
    lines.append(f".ic v(xpll.xconvert.ai)={{0.85{0.3 * second_level:+.2f}}} v(xpll.xconvert.bi)={{0.85{-0.3 * second_level:+.2f}}}"
                 f" v(xpll.xconvert.ao)={logic(not clock)} v(xpll.xconvert.bo)={logic(clock)}")
    lines.append(f".ic v(xpll.xconvert.a2)={logic(clock)} v(xpll.xconvert.b2)={logic(not clock)} v(xpll.div4)={logic(clock)}")
    for instance, output, level in (("xpll.xtspc1", "xpll.div8", tspc[0]), ("xpll.xtspc2", "xpll.div16", tspc[1]),
                                    ("xpll.xtspc3", "div_clk", tspc[2])):
        q = 1 - level
        n1, n2 = (0, 1 - q) if clock else (1 - q, 1)
        lines.append(f".ic v({instance}.q)={logic(q)} v({instance}.n1)={logic(n1)} v({instance}.n2)={logic(n2)} v({output})={logic(level)}")
        clock = level
    return lines


def band_levels(band, vdd):
    return [vdd if (band >> bit) & 1 else 0.0 for bit in range(4)]


def deck(header, netlist, root, band, vctrl, vdd, ref_delay, stop, start_lines, output, level=0):
    """The whole PLL at one corner, started in band with vctrl on both filter nodes, at one of DECK_LEVELS."""
    method, step, options = DECK_LEVELS[level]
    controls = "".join(spice.driven(f"band{bit}", f"band{bit}", level) for bit, level in enumerate(band_levels(band, vdd)))
    controls += spice.driven("enable", "pll_en", vdd) + spice.driven("preset", "preset", 0) + spice.driven("half_rst", "half_rst", 0)
    start = "\n".join(start_lines)
    probes = " ".join(PROBES)
    return f"""* Kuslo closed loop on transistors
.include {header}
.include {netlist}
.include {root}/cells/kuslo_pll.spice
.options method={method} {SOLVER}{' ' + options if options else ''}

* supplies: the IP's own and the bench's
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* reference through 50 ohm with 50 ps edges
vref ref_source 0 pulse(0 {vdd} {ref_delay:.6e} 50p 50p {REFERENCE_PERIOD / 2 - 50e-12:.6e} {REFERENCE_PERIOD:.6e})
rref ref_source ref_in 50

{spice.ibias_source("vdd_bench")}
* static controls through their drivers' resistance
{controls}
xpll vdd 0 ref_in ibias pll_en preset band0 band1 band2 band3
+ clk_out_p clk_out_n div_clk up_late dn_late vctrl_high vctrl_low half_rst clk_half_p clk_half_n kuslo_pll

* ADC clock divider input, on the bench supply with its own bias unit
iadc vdd_bench adc_bias 50u
xadc_bias adc_bias adc_bias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xadc vdd_bench 0 adc_bias clk_out_p clk_out_n adc_p adc_n cml_div2

* converter clock input on the half-rate output
xconverter vdd_bench 0 adc_bias clk_half_p clk_half_n converter_p converter_n cml_div2

* start state
.ic v(xpll.vctrl)={vctrl:.6f} v(xpll.vc1)={vctrl:.6f}
.ic v(xpll.tank_p)={{vdd+{KICK}}} v(xpll.tank_n)={{vdd-{KICK}}}
.ic v(xpll.xpfd.up_arm)={{vdd}} v(xpll.xpfd.up_n)={{vdd}} v(xpll.xpfd.dn_arm)={{vdd}} v(xpll.xpfd.dn_n)={{vdd}}
.ic v(xpll.xpfd.up_master)=0 v(xpll.xpfd.up_slave)={{vdd}} v(xpll.xpfd.dn_master)=0 v(xpll.xpfd.dn_slave)={{vdd}}
{start}
* The half-rate divider runs with half_rst low, where its balanced point might never start.
.ic v(xpll.half_p)={{vdd-0.4}} v(xpll.half_n)={{vdd}} v(xpll.xhalf.mp)={{vdd}} v(xpll.xhalf.mn)={{vdd-0.5}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {probes}
tran {step:.3e} {stop:.6e} 0 {step:.3e}
wrdata {output} {probes}
quit
.endc
.end
"""


def edges(table, name, vdd):
    return wave.crossings(table["time"], table[name], 0.5 * vdd, rising=True)


def phase_errors(table, vdd):
    """fb - ref at the PFD inputs, one a reference cycle, from the first paired edge."""
    reference = edges(table, "v(ref_in)", vdd)
    feedback = edges(table, "v(div_clk)", vdd)
    if reference.size < 3 or feedback.size < 3:
        raise wave.WaveformError(f"{reference.size} reference and {feedback.size} div_clk edges; the loop did not run")
    return reference, wave.phase_errors(reference, feedback, REFERENCE_PERIOD)


def lock_figures(table, vdd):
    """Lock error, drift, flags and power over the last LOCK_CYCLES reference cycles.

    The drift is the mean error of the window's first DRIFT_CYCLES cycles less
    that of its last, absolute, which stays small only in a settled loop.
    """
    reference, errors = phase_errors(table, vdd)
    if errors.size < LOCK_CYCLES + 3:
        raise wave.WaveformError(f"only {errors.size} reference cycles were run")
    stop = reference[-1]
    start = reference[-LOCK_CYCLES - 1]
    time = table["time"]
    window = (time >= start) & (time <= stop)
    flags = {}
    for name in ("up_late", "dn_late", "vctrl_high", "vctrl_low"):
        flags[name] = float(np.max(table[f"v({name})"][window])) > 0.5 * vdd
    window_errors = errors[-LOCK_CYCLES:]
    return {
        "errors": errors,
        "lock_error": float(np.max(np.abs(window_errors))),
        "drift": abs(float(np.mean(window_errors[:DRIFT_CYCLES]) - np.mean(window_errors[-DRIFT_CYCLES:]))),
        "flags": flags,
        "power": -vdd * wave.average(time, table["i(vsupply)"], start, stop),
        "vctrl": wave.average(time, table["v(xpll.vctrl)"], start, stop),
        "ibias": wave.average(time, table["i(vibias_meter)"], start, stop),
    }


def sampled_response(table, reference, errors):
    """The transistor loop once a reference cycle: PFD error, vctrl and C1 at each reference edge.

    start holds vctrl and C1 at the first PFD edge, where a model of the same
    step begins.
    """
    time = table["time"]
    first = reference[0] + min(0.0, errors[0])
    if first < time[0]:
        raise wave.WaveformError(f"the first PFD edge at {first:g} s lies before the run")
    return {
        "errors": np.asarray(errors, dtype=float),
        "vctrl": np.interp(reference, time, table["v(xpll.vctrl)"]),
        "vc1": np.interp(reference, time, table["v(xpll.vc1)"]),
        "start": (float(np.interp(first, time, table["v(xpll.vctrl)"])), float(np.interp(first, time, table["v(xpll.vc1)"]))),
    }


def excursion(values):
    """A response as its excursion from its own final value, the mean of its last FINAL_CYCLES samples."""
    values = np.asarray(values, dtype=float)
    return values - np.mean(values[-FINAL_CYCLES:])


def model_error(transistor, model):
    """Largest difference between two step responses, in percent of the transistor's largest excursion.

    Both are dicts with one PFD error and one C1 voltage for every reference
    cycle. Each response is taken as its excursion from its own final value,
    so that a settling offset of the transistor loop does not count as error.
    Returns the figure for the PFD error, for C1, and the worse of the two.
    """
    result = {}
    for key, name in (("errors", "pfd"), ("vc1", "c1")):
        if key not in transistor or key not in model:
            raise wave.WaveformError(f"no {key} in the {'transistor' if key not in transistor else 'model'} response")
        measured = np.asarray(transistor[key], dtype=float)
        modelled = np.asarray(model[key], dtype=float)
        if measured.ndim != 1 or measured.size < 2 * FINAL_CYCLES:
            raise wave.WaveformError(f"the transistor {key} has {measured.size} cycles, fewer than {2 * FINAL_CYCLES}")
        if modelled.shape != measured.shape:
            raise wave.WaveformError(f"the model has {modelled.size} cycles of {key} where the transistors have {measured.size}")
        if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(modelled))):
            raise wave.WaveformError(f"a sample of {key} is not finite")
        reach = np.max(np.abs(excursion(measured)))
        if reach == 0:
            raise wave.WaveformError(f"the transistor {key} does not move, so there is no response to compare")
        result[name] = 100 * float(np.max(np.abs(excursion(modelled) - excursion(measured)))) / reach
    result["worst"] = max(result["pfd"], result["c1"])
    return result


def one_period_late(response):
    """A response sampled once a period, each sample taken from the period after, its last dropped."""
    shifted = {key: np.asarray(value)[1:] for key, value in response.items() if key != "time"}
    shifted["time"] = np.asarray(response["time"])[:-1]
    return shifted


def compare_models(transistor, p, tuning, lock_vctrl, span, reset_pulse, propagation):
    """Both models of the loop against the transistors' response to the same phase step.

    The time-domain model runs on the measured tuning curve scaled to p.kvco
    across span about the lock point, and the linear model is G itself, so
    each sees the gain and pump current that set the bandwidth and phase
    margin. The transistor loop settles at its static phase offset and at a
    control voltage a few millivolts from lock_vctrl, where its VCO runs
    found 4.000 GHz, neither of which the models hold. So both start from
    the first error less the settled one, and both run at 4.000 GHz where
    the transistors' C1 settles: each then answers the same phase and
    frequency step about its own equilibrium. The pump delivers each
    cycle's charge at its reference edge, while G spreads it over the period
    after its half-period sampling delay, so the linear model's charge for a
    cycle is complete one period later, and its response is read there.
    Returns each model's response and model_error() against the
    transistors, and the worse of the two.
    """
    errors = np.asarray(transistor["errors"], dtype=float)
    start = transistor["start"]
    step = errors[0] - np.mean(errors[-FINAL_CYCLES:])
    settled = float(np.mean(np.asarray(transistor["vc1"], dtype=float)[-FINAL_CYCLES:]))
    curve = tuning.scaled(lock_vctrl, p.kvco, span).shifted(settled - lock_vctrl)
    responses = {
        "time": model.phase_step_response(p, curve, *start, step, errors.size, reset_pulse, propagation),
        "linear": one_period_late(model.linear_step_response(p, *start, step, errors.size + 1, lock_vctrl=settled)),
    }
    result = {name: model_error(transistor, response) for name, response in responses.items()}
    result["responses"] = responses
    result["worst"] = max(result["time"]["worst"], result["linear"]["worst"])
    return result


def run_deck(make, folder, name, first=0):
    """make(level) run at the first of DECK_LEVELS, from first on, whose run the varactor's cosh overflow does not stop.

    Returns the completed run's CPU seconds and its level.
    """
    for level in range(first, len(DECK_LEVELS)):
        label = name if level == 0 else f"{name}_level{level}"
        try:
            _, cpu = spice.run(make(level), folder, label)
        except spice.SimulationError as error:
            if spice.RINGING not in str(error) or level == len(DECK_LEVELS) - 1:
                raise
            continue
        return cpu, level
