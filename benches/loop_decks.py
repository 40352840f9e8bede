import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_HZ = 125e6
RATIO = 32
TARGET_HZ = REFERENCE_HZ * RATIO
FRACTION_BITS = 12

# d_cosim pin order: the first pin of a vector is its most significant bit
FINE_PINS = [f"fine{i}" for i in range(31, -1, -1)]
STATUS_NAMES = ["lock", "div_rst", "track"] + [f"code{i}" for i in range(4, -1, -1)] \
    + [f"coarse{i}" for i in range(5, -1, -1)] + [f"integ{i}" for i in range(17, -1, -1)]
STATE_NAMES = ["cal_fail", "loop_enable", "ready", "bias_settle"] \
    + [f"state{i}" for i in range(3, -1, -1)]
BRIDGED_STATE = ["cal_fail", "loop_enable", "state3", "state2", "state1", "state0"]


def compile_logic(folder, coarse, integrator_lsb, bias_wait=1, reset_cycles=4):
    """Builds the logic in manual mode with this run's presets and returns its .model line."""
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    target = (folder / "bomrell_cosim.vvp").resolve()
    command = ["iverilog", "-g2012", "-s", "bomrell_cosim",
               "-P", f"bomrell_cosim.CoarsePreset={int(coarse)}",
               "-P", f"bomrell_cosim.IntegPreset={int(integrator_lsb)}",
               "-P", f"bomrell_cosim.BiasWaitCycles={int(bias_wait)}",
               "-P", f"bomrell_cosim.DivResetCycles={int(reset_cycles)}",
               "-o", str(target), str(ROOT / "tb/cosim/bomrell_cosim.sv")] + sources
    subprocess.run(command, check=True, capture_output=True, text=True)
    return f'.model bomrell_cosim d_cosim simulation="ivlng" delay=1p sim_args=["{target}"]'


def logic(model_line, rst_time):
    """The logic, its reset, and the bridges around it.

    Digital outputs come back as analog nodes at 0 or vdd named after the
    signal (fine0 ... fine31, coarse0 ..., code, integ, lock, div_rst,
    loop_enable, state)."""
    fine_nodes = " ".join(f"d_{pin}" for pin in FINE_PINS)
    status_nodes = " ".join(f"d_{name}" for name in STATUS_NAMES)
    state_nodes = " ".join(f"d_{name}" for name in STATE_NAMES)
    bridged_nodes = " ".join(f"d_{name}" for name in BRIDGED_STATE)
    fine_out = " ".join(FINE_PINS)
    status_out = " ".join(STATUS_NAMES)
    state_out = " ".join(BRIDGED_STATE)
    code_sum = " + ".join(f"v(code{i})*{w}" for i, w in zip(range(5), (1, 2, 4, 8, -16)))
    integ_sum = " + ".join(f"v(integ{i})*{2 ** i}" for i in range(18))
    fine_sum = " + ".join(f"v(fine{i})" for i in range(32))
    return f"""
* LOGIC
{model_line}
.model logic_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
.model logic_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=30p t_fall=30p
vrst rst_n 0 pwl(0 0 {rst_time} 0 {rst_time + 50e-12} {{vdd}})
alogic_in [div_logic rst_n ref_logic q7 q6 q5 q4 q3 q2 q1 q0] [d_div d_rst_n d_ref d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0] logic_in
alogic [d_div d_rst_n d_ref d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0] [{fine_nodes} {status_nodes} {state_nodes}] bomrell_cosim
afine_out [{fine_nodes}] [{fine_out}] logic_out
astatus_out [{status_nodes}] [{status_out}] logic_out
astate_out [{bridged_nodes}] [{state_out}] logic_out

* read-back of the logic's state
bcode code 0 v = ({code_sum}) / {{vdd}}
binteg integ 0 v = ({integ_sum}) / {{vdd}} / {2 ** FRACTION_BITS}
bfine_count fine_count 0 v = ({fine_sum}) / {{vdd}}
"""


def behavioural_dco_divider(fit, lead0_ps, offset_hz=0.0, sharpness=100):
    """Phase-integrator DCO and divider fitted to the transistor runs.

    Node lead is div_clk's lead on an ideal 125 MHz clock in ps; div_clk's
    rising edges fall at k*T - lead + the divider's delay. div_beh is div_clk
    inverted, with 10-90% edges of about 2.8 ns / sharpness, and the kit
    inverter behind it sets the edge that the TDC sees."""
    frequency = f"{fit['f_zero_hz'] + offset_hz} + {fit['hz_per_unit']}*v(fine_count)"
    return f"""
* BEHAVIOURAL DCO AND DIVIDER
clead lead 0 1p
blead 0 lead i = ({frequency})/{TARGET_HZ} - 1
.ic v(lead)={lead0_ps}
bdiv div_beh 0 v = {{vdd}}/2*(1 - tanh({sharpness}*sin(2*pi*{REFERENCE_HZ}*(time + v(lead)*1e-12 - {fit['divider_delay_s']}))))
bdco_hz dco_hz 0 v = {frequency}
"""


REFERENCE_EDGE = 30e-12


def reference_source(delay_s, edge_s=REFERENCE_EDGE, inverted=True):
    """ref_clk inverted (or not): its falling (rising) edges, 30 ps long, start at delay_s plus k periods."""
    period = 1 / REFERENCE_HZ
    levels = "{vdd} 0" if inverted else "0 {vdd}"
    return f"""
* REFERENCE
vref ref_src 0 pulse({levels} {delay_s} {edge_s} {edge_s} {period / 2 - edge_s} {period})
"""


def buffered_clocks():
    """The TDC's inputs driven as in its threshold deck, so that the thresholds measured there apply.

    ref_clk comes from a non-inverted ref_src through the analog top's inv_2
    and inv_4, with the logic's pair of inv_1 on it. div_clk reaches the TDC
    through one inv_2, and the logic through an inv_1 of its own."""
    return reference_drive() + """
* DIVIDER CLOCK
xdiv div_clk div_beh vdd 0 sg13g2_inv_2
xdiv_logic div_logic div_beh vdd 0 sg13g2_inv_1
"""


def reference_drive():
    return """
* REFERENCE DRIVE
xref_in ref_b ref_src vdd 0 sg13g2_inv_2
xref ref_clk ref_b vdd 0 sg13g2_inv_4
xref_logic ref_logic_b ref_clk vdd 0 sg13g2_inv_1
xref_logic2 ref_logic ref_logic_b vdd 0 sg13g2_inv_1
"""


def behavioural_tdc(step_ps, offset_ps):
    """Eight comparators on the behavioural phase error, at -3 to +4 steps."""
    lines = ["* BEHAVIOURAL TDC", f"berror error_ps 0 v = -v(lead) + {offset_ps}"]
    for i in range(8):
        threshold = (i - 3) * step_ps
        lines.append(f"bq{i} q{i} 0 v = {{vdd}}/2*(1 + tanh((v(error_ps) - {threshold})/0.05))")
    return "\n".join(lines) + "\n"


def transistor_tdc():
    """The TDC with the DTC at code 0 on its start line, each on its own bias, as in the top."""
    return """
* TDC ON TRANSISTORS
iiref_dtc vdd iref_dtc 50u
xbias_dtc vdd 0 iref_dtc vbn_dtc vbp_dtc 0 bias  ; settle switch open
xdtc vdd 0 vbn_dtc ref_clk tdc_start 0 0 0 0 0 0 0 0 0 0 0 dtc
cref_wire ref_clk 0 3f  ; wire-load estimate
cstart_wire tdc_start 0 3f  ; wire-load estimate
cdiv_wire div_clk 0 3f  ; wire-load estimate
xtdc vdd 0 tdc_start div_clk q0 q1 q2 q3 q4 q5 q6 q7 tdc
""" + capture_loads("vdd")


def dtc_delay_deck(delay_s):
    """The settling run's reference path alone, with div_clk held low, for the DTC's delay."""
    return reference_source(delay_s, inverted=False) + reference_drive() + """
vdiv div_clk 0 0
vvdd vdd 0 {vdd}
""" + transistor_tdc()


def capture_loads(supply):
    """The capture flops' D pins (an inv_1 input is a little heavier) and their wires."""
    lines = ["* CAPTURE LOADS"]
    for i in range(8):
        lines.append(f"xld{i} qn{i} q{i} {supply} 0 sg13g2_inv_1")
        lines.append(f"cq{i} q{i} 0 5f  ; wire-load estimate")
    return "\n".join(lines) + "\n"


def reference_pwl(rising_edges, stop, edge_s=50e-12):
    """Reference clock with rising edges at the given times.

    Each falling edge comes half a period later, or halfway to the next
    rising edge where that is sooner."""
    points = ["0 0"]
    half = 0.5 / REFERENCE_HZ
    edges = list(rising_edges)
    for index, rise in enumerate(edges):
        width = half
        if index + 1 < len(edges):
            width = min(half, 0.5 * (edges[index + 1] - rise))
        if rise + width > stop:
            break
        points.append(f"{rise - edge_s / 2:.6e} 0")
        points.append(f"{rise + edge_s / 2:.6e} {{vdd}}")
        points.append(f"{rise + width - edge_s / 2:.6e} {{vdd}}")
        points.append(f"{rise + width + edge_s / 2:.6e} 0")
    return "vref ref_src 0 pwl(" + " ".join(points) + ")\n"


def placed_reference(fast_edges, stop, step_fraction, step_at, edge_s=50e-12, phase_step_s=0.0, phase_at=1):
    """Reference for the ten transistor cycles: counting edges, then a clock placed during the run.

    The first edges come from a PWL source. Node ref_origin holds the time of
    the placed clock's edge 0; it starts a second beyond the run, and the run's
    control block sets it once the divider has restarted. From the middle of
    period step_at - 1 the placed clock runs fast by step_fraction, which the
    loop sees as the DCO stepping down by step_fraction of 4.0 GHz. From edge
    phase_at on its edges come phase_step_s early, so div_clk is that much
    later against them. Its edges have the PWL edges' slope at mid-swing.
    """
    period = 1 / REFERENCE_HZ
    sharpness = period / (np.pi * edge_s)
    elapsed = "(time - v(ref_origin))"
    stepped = f"max({elapsed} - {(step_at - 0.5) * period:.6e}, 0)"
    # The phase step ramps over about 0.3 ns a quarter period after the edge
    # before, where the clock is flat, so that it moves no edge out of shape.
    jump = f"{phase_step_s:.6e}*0.5*(1 + tanh(({elapsed} - {(phase_at - 0.75) * period:.6e})/100e-12))"
    phase = f"({elapsed} + {step_fraction:.6e}*{stepped} + {jump})/{period:.6e}"
    gate = f"0.5*(1 + tanh(({elapsed} + {period / 4:.6e})/20e-12))"
    return f"""
* REFERENCE
vorigin ref_origin 0 dc 1
{reference_pwl(fast_edges, stop, edge_s).replace("vref ref_src 0", "vgrid ref_grid 0")}
bref ref_src 0 v = v(ref_grid) + {{vdd}}/2*(1 + tanh({sharpness:.4f}*sin(2*pi*{phase})))*{gate}
"""


def placed_run(tran_line, vdd, guard_s, stop_edge, lead_s, buffer_edge):
    """Control lines that run tran_line and place the reference's edge 0 during it.

    The divider runs free until the restart, so the run first waits for
    guard_s, then for div_rst's release, then stops on clk1g's rising edge
    stop_edge after the release. Edge 0 reaches the TDC lead_s after that
    edge, the chain's delay from the same edge to its first div_clk edge in
    the divider fit. The reference buffers' delay is read on PWL edge
    buffer_edge of the same run.
    """
    half = vdd / 2
    lines = [f"stop when time > {guard_s:.6e}", tran_line,
             "delete all", f"stop when v(div_rst_pin) < {half}", "resume",
             f"meas tran release when v(div_rst_pin)={half} fall=1 from={guard_s:.6e}"]
    for _ in range(stop_edge):
        lines += ["delete all", f"stop when v(xtop.clk1g) < {half}", "resume",
                  "delete all", f"stop when v(xtop.clk1g) > {half}", "resume"]
    lines += [f"meas tran restart_edge when v(xtop.clk1g)={half} rise={stop_edge} from=$&release",
              f"meas tran source_edge when v(ref_src)={half} rise={buffer_edge}",
              f"meas tran pin_edge when v(ref_clk)={half} rise={buffer_edge}",
              f"let origin = restart_edge + {lead_s:.6e} - (pin_edge - source_edge)",
              "echo placed_origin = $&origin",
              "alter vorigin dc = $&origin",
              "delete all",
              "resume"]
    return "\n".join(lines)


def transistor_loop(coarse_code, fine_count, kick_amps=1e-3):
    """Every analog block on transistors, driven by the logic through kit buffers."""
    fine = " ".join(f"f{i}" for i in range(32))
    coarse = " ".join(f"c{i}" for i in range(6))
    q = " ".join(f"q{i}" for i in range(8))
    drivers = [f"xbf{i} f{i} fine{i} vdd_bench 0 sg13g2_buf_1" for i in range(32)]
    drivers += [f"xbc{i} c{i} coarse{i} vdd_bench 0 sg13g2_buf_1" for i in range(6)]
    drivers += [f"xbt{i} dcc_trim{i} {'vdd_bench' if i == 5 else '0'} vdd_bench 0 sg13g2_buf_1"
                for i in range(6)]
    levels = [f"v(c{i})={{vdd}}" if (coarse_code >> i) & 1 else f"v(c{i})=0" for i in range(6)]
    levels += [f"v(f{i})={{vdd}}" if i < fine_count else f"v(f{i})=0" for i in range(32)]
    levels.append("v(div_rst_pin)={vdd}")
    initial = "\n".join(".ic " + " ".join(levels[first:first + 10]) for first in range(0, len(levels), 10))
    return f"""
* SUPPLIES
* The IP has its own supply source, so that its power is read apart from the bench's drivers.
vvdd vdd 0 {{vdd}}
vbench vdd_bench 0 {{vdd}}
iiref vdd_bench iref 50u

* REFERENCE INPUT
xref1 ref_b ref_src vdd_bench 0 sg13g2_inv_2
xref2 ref_clk ref_b vdd_bench 0 sg13g2_inv_4
xref_logic ref_logic_b ref_clk vdd_bench 0 sg13g2_inv_1
xref_logic2 ref_logic ref_logic_b vdd_bench 0 sg13g2_inv_1

* DIVIDER OUTPUT INTO THE LOGIC
xdiv_logic div_logic_b div_clk vdd_bench 0 sg13g2_inv_1
xdiv_logic2 div_logic div_logic_b vdd_bench 0 sg13g2_inv_1

* CODE AND RESET DRIVERS
{chr(10).join(drivers)}
xbrst div_rst_pin div_rst vdd_bench 0 sg13g2_buf_1

* BIAS SETTLE SWITCH
* The loop starts in lock, long after the bias wait, so the bias filter's switch is held open
* and its operating point carries the gate leakage's drop across the filter resistor.
vsettle bias_settle_pin 0 0

* The logic's outputs are undefined at the operating point, which would leave the
* banks' switch nodes at mid-rail; they then recover through the bias resistors
* for over 100 ns with the switches partly on. The code pins start at the preset.
{initial}

* ANALOG TOP
xtop vdd 0 iref ref_clk div_rst_pin bias_settle_pin {coarse}
+ {fine}
+ {q} div_clk ser_clk
+ dcc_trim0 dcc_trim1 dcc_trim2 dcc_trim3 dcc_trim4 dcc_trim5 duty_hi bomrell_analog

* WIRES TO THE IP
cref_wire ref_clk 0 3f  ; wire-load estimate
cdiv_wire div_clk 0 3f  ; wire-load estimate
{capture_loads("vdd_bench")}
* DUTY TRIM
* The trim is held at code 32, the first step of its search, and duty_hi
* drives an inv_1, a little heavier than the synchroniser flop's D pin.
xld_duty duty_hi_b duty_hi vdd_bench 0 sg13g2_inv_1
cduty_wire duty_hi 0 5f  ; wire-load estimate

* SERIALIZER CLOCK PIN
xpin pin_out ser_clk vdd_bench 0 sg13g2_inv_8
cpin ser_clk 0 50f

* START-UP KICK
* a 60 ps current pulse across the taps in the polarity of the in-phase mode
ik0 xtop.t0n xtop.t0p pulse(0 {kick_amps} 20p 10p 10p 40p 1)
ik2 xtop.t2n xtop.t2p pulse(0 {kick_amps} 20p 10p 10p 40p 1)
"""


def divider_delay_deck(frequency, amplitude=0.8):
    """The divider chain alone from a sinusoid standing in for the DCO's core 0 tap, with
    div_clk loaded as in the loop (TDC, wire and the logic's input)."""
    return f"""
vvdd vdd 0 {{vdd}}
iiref vdd iref 50u
xbias vdd 0 iref vbn vbp 0 bias  ; settle switch open
vinp srcp 0 sin(0.7 {amplitude} {frequency} 0)
vinn srcn 0 sin(0.7 {-amplitude} {frequency} 0)
rinp srcp inp 100
rinn srcn inn 100
vrst rst 0 pwl(0 {{vdd}} 2n {{vdd}} 2.05n 0)
xcml vdd 0 vbn inp inn clk2g cml_div2
xdiv2 vdd 0 clk2g rst clk1g tspc_div2
xdiv8 vdd 0 clk1g rst div_clk tspc_div8
vstart start 0 0
xtdc vdd 0 start div_clk q0 q1 q2 q3 q4 q5 q6 q7 tdc
cdiv_wire div_clk 0 3f  ; wire-load estimate
xdiv_logic div_logic_b div_clk vdd 0 sg13g2_inv_1
"""
