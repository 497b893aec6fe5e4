"""Gain and noise model of the channel from block runs at one corner, against the transistor chain at gain 8."""

import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path.cwd()))

from carmine import figures, model, ngspice, noise  # noqa: E402

ROOT = Path.cwd()
PARALLEL_RUNS = 2  # with the chain; the block runs alone go one at a time

# Levels at which the hold and share runs drive the pixel follower, spanning every node of the path
LEVELS = tuple(round(0.72 + 0.055 * index, 3) for index in range(11))

# Photocurrent on the calibrating line: 1.4786 nA/V times the level of photo, which names the step in V
# for 20.7 fF over the 14 us interval
PHOTO_GAIN = "1.4786n"
CALIBRATION_STEP = model.FULL_SCALE[8]

MIM_1PF = "sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1"
RESET_LEVEL = 1.2  # V, vrst

# Noise: CDS intervals of each follower's pair of samples, and of the stage from ph1e to the valid output
F1_INTERVAL = 14e-6
F2_INTERVAL = 2e-6
BANK_INTERVAL = 10.05e-6
OUTPUT_OFFSETS = (-0.318, -0.2, -0.1, 0.0, 0.1, 0.2, 0.318)  # V, each OTA output from its common mode


# CIRCUITS

def header(title):
    return [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
            f".include {ROOT}/benches/common/levels.sp", "xbias ibias nbias pbias ncas pcas vcmfb vdd 0 bias"]


def phase_levels(high, phases):
    """Phases held at DC for a noise run, each through 200 Ohm as from the sequencer."""
    lines = []
    for phase in phases:
        lines += [f"vq_{phase} q_{phase} 0 {'{vdd}' if phase in high else 0}", f"r_{phase} q_{phase} {phase} 200"]
    return lines


def pixel_reset():
    return [
        "xdrst rst rst_en rst_enb vdd 0 phase_driver",
        "xmrst pix rst_enb vrst vrst sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1",
        "+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 m=1",
    ]


def pixel_follower():
    return [
        "xf1 pix f1out nbias vdd 0 pixel_follower",
        "xdsamp samp samp_en samp_enb vdd 0 phase_driver",
        "xssamp f1out cb samp_en samp_enb vdd 0 tgate_hold",
        f"xcb cb 0 {MIM_1PF}",
    ]


def transfer_follower():
    """xin with its four switches, F2, and Cr and Cs with their write switches, as in the channel."""
    lines = [f"xd{phase} {phase} {phase}_en {phase}_enb vdd 0 phase_driver"
             for phase in ("pre", "rd_b", "rd_r", "rd_s", "wr_r", "wr_s")]
    lines += [
        "xspre vrst xin pre_en pre_enb vdd 0 tgate_min",
        "xsrdb cb xin rd_b_en rd_b_enb vdd 0 tgate_min",
        "xsrdr cr xin rd_r_en rd_r_enb vdd 0 tgate_min",
        "xsrds cs xin rd_s_en rd_s_enb vdd 0 tgate_min",
        "cwxin xin 0 1.5f",
        "xf2 xin f2out nbias vdd 0 transfer_follower",
        "cwf2 f2out 0 10f",
        "xswr f2out cr wr_r_en wr_r_enb vdd 0 tgate_hold",
        "xsws f2out cs wr_s_en wr_s_enb vdd 0 tgate_hold",
        f"xcr cr 0 {MIM_1PF}",
        f"xcs cs 0 {MIM_1PF}",
    ]
    return lines


def core():
    return [
        "xcore f2out vcm refp refn rd ph1e ph1 ph2 gain0 gain1 gain2 gain3 outp outn outp outn cmfb cmfb",
        "+ nbias pbias ncas pcas vcmfb vdd 0 cds_core",
        f".include {ROOT}/benches/common/column_load.sp",
    ]


def photodiode(levels_v, switch_times_us):
    """pixel.sp with the photocurrent on photo, whose level is each line's step in V."""
    points = [f"0 {levels_v[0]:.6g}"]
    for time_us, before, after in zip(switch_times_us, levels_v, levels_v[1:]):
        points += [f"{time_us}u {before:.6g}", f"{time_us + 0.001:.3f}u {after:.6g}"]
    return [f".include {ROOT}/benches/common/pixel.sp", f"vphoto photo 0 pwl({' '.join(points)})",
            f"gpd pix 0 photo 0 {PHOTO_GAIN}"]


# The photocurrent's calibration on line 1, as the linearity bench has it
CALIBRATION = """\
* PIXEL CALIBRATION
* Line 1 takes the current that 20.7 fF would need for its step. gpd is then
* scaled by the step reached, so every later line reaches its named step with
* 2.5% to spare whatever C_pd is at the corner.
stop when time > 16.5u
tran 5n {stop} 0 20n
meas tran cal_reset find v(pix) when v(samp)=0.9 fall=1
meas tran cal_signal find v(pix) when v(samp)=0.9 fall=2
meas tran cal_first when v(samp)=0.9 fall=1
meas tran cal_second when v(samp)=0.9 fall=2
meas tran cal_named find v(photo) at=10u
let g_pd = 1.4786n * 1.025 * cal_named / (cal_reset - cal_signal)
let c_pd_ff = 1.4786n * cal_named * (cal_second - cal_first) / (cal_reset - cal_signal) * 1e15
echo "c_pd_ff = $&c_pd_ff"
alter gpd gain = $&g_pd
delete all
resume"""


def step_measures():
    """Reset and signal levels of lines 2 and 3, at the falling edges of samp, printed to the microvolt."""
    lines = ["set numdgt=10"]
    for line, label in ((2, "low"), (3, "high")):
        lines += [
            f"meas tran pix_reset find v(pix) when v(samp)=0.9 fall={2 * line - 1}",
            f"meas tran pix_signal find v(pix) when v(samp)=0.9 fall={2 * line}",
            f"let pix_reset_{label}_v = pix_reset",
            f"let pix_signal_{label}_v = pix_signal",
            f"print pix_reset_{label}_v pix_signal_{label}_v",
        ]
    return lines


# DECKS

def transfer_deck():
    """Follower DC transfers with their channel loads."""
    lines = header("model transfers: pixel and transfer followers")
    lines += [
        "vhigh high 0 {vdd}",
        "vsweep sweep 0 1.0",
        "xdon high on on_b vdd 0 phase_driver",
        "xf1 sweep f1out nbias vdd 0 pixel_follower",
        "xsf1 f1out f1cb on on_b vdd 0 tgate_hold",
        f"xcf1 f1cb 0 {MIM_1PF}",
        "xf2 sweep f2out nbias vdd 0 transfer_follower",
        "cwf2 f2out 0 10f",
        "xsf2 f2out f2cr on on_b vdd 0 tgate_hold",
        f"xcf2 f2cr 0 {MIM_1PF}",
        ".control",
        "set num_threads=1",
        "dc vsweep 0.7 1.3 0.01",
        "wrdata transfer.txt v(f1out) v(f2out)",
        "echo \"transfer_done = 1\"",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# Hold run phases (ns from the start of each level): F1 writes Cb, F2 copies it to Cr, F1 writes Cb again and
# F2 copies it to Cs, then Cr and Cs are read onto xin in turn. Each write switch opens one clock before its
# read switch, and pre precedes every read, as in the line. Cr is read for 1.75 us, when ph1e opens in the
# line, and Cs for 9.75 us, when the output is read, so that xin carries the droop of the level the stage takes.
HOLD_PHASES = {
    "samp": ((0, 1000), (2000, 2900)),
    "pre": ((1050, 1100), (2950, 3000), (3900, 3950), (5900, 5950)),
    "rd_b": ((1150, 1950), (3050, 3850)),
    "wr_r": ((1150, 1900),),
    "wr_s": ((3050, 3800),),
    "rd_r": ((4000, 5850),),
    "rd_s": ((6000, 15850),),
}
HOLD_LENGTH_NS = 15900
# Each figure of a level: (name, node, time in ns)
HOLD_SAMPLES = (
    ("f1_cb", "f1out", 990), ("held_cb", "cb", 1040), ("xin_cb", "xin", 1890),
    ("f2_cr", "f2out", 1890), ("held_cr", "cr", 1990),
    ("f2_cs", "f2out", 3790), ("held_cs", "cs", 3890),
    ("xin_cr", "xin", 5750), ("xin_cs", "xin", 15750),
)


def pulses(windows):
    points = ["0 {vdd}" if windows[0][0] == 0 else "0 0"]
    for start, stop in windows:
        if start > 0:
            points += [f"{start}n 0", f"{start + 1}n {{vdd}}"]
        points += [f"{stop}n {{vdd}}", f"{stop + 1}n 0"]
    return f"pwl({' '.join(points)})"


def hold_deck():
    """Cb, Cr and Cs written by the followers through their own switches and drivers, then read onto xin."""
    lines = header("model holds: Cb, Cr and Cs written by F1 and F2, and read onto xin")
    lines += ["vlevel pix 0 1.0", "", "* PHASES"]
    for phase, windows in HOLD_PHASES.items():
        lines += [f"vq_{phase} q_{phase} 0 {pulses(windows)}", f"r_{phase} q_{phase} {phase} 200"]
    lines += ["", "* PIXEL FOLLOWER ONTO CB, TRANSFER FOLLOWER ONTO CR AND CS", *pixel_follower(),
              *transfer_follower(), "", ".control", "set num_threads=1",
              "* The default reltol leaves tens of microvolts of noise on each shared level, a few hundredths",
              "* of a percent of a gain-8 step, so the levels are solved ten times tighter than a step needs",
              "option reltol=1e-5",
              "* Offsets between the paths are microvolts, below what echo prints", "set numdgt=10"]
    for index, level in enumerate(LEVELS):
        lines += [f"alter vlevel dc = {level}", f"tran 1n {HOLD_LENGTH_NS}n 0 10n"]
        for name, node, at in HOLD_SAMPLES:
            lines += [f"meas tran {name} find v({node}) at={at}n", f"let {name}_{index} = {name}",
                      f"print {name}_{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def expand(path):
    """A deck's lines with the project's own includes written out, so that their control lines can be reached."""
    result = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] == [".include"] and not words[1].startswith("/"):
            name = words[1]
            result += expand(ROOT / name[len("$ROOT/"):] if name.startswith("$ROOT/") else Path(path).parent / name)
        else:
            result.append(line)
    return result


def bench_deck(title, bench, control=None, extra_control=()):
    """A plain bench deck of the project with the header and netlist of this corner's run.

    control replaces the bench's control block, and extra_control goes at the end of it.
    """
    body = expand(ROOT / "benches" / bench)[1:]
    if control is not None:
        start, end = body.index(".control"), body.index(".endc")
        circuit = [line for line in body[:start] + body[end + 1:] if line.strip().lower() != ".end"]
        body = circuit + [".control", *control, ".endc", ".end"]
    elif extra_control:
        end = len(body) - 1 - body[::-1].index(".endc")
        body = body[:end] + list(extra_control) + body[end:]
    return "\n".join([title, f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}", *body, ""])


def mim_prints(mims):
    lines = []
    for index, path in enumerate(mims):
        lines += [f"let mim = @c.xcore.{path}.c1[capacitance]", f"echo \"mim_{index}_f = $&mim\""]
    return lines


def stage_deck(mims):
    """The gain_cds bench, which also prints the value of every MIM on the summing nodes."""
    return bench_deck("model stage: CDS core driven by the transfer follower", "gain_cds.sp",
                      extra_control=mim_prints(mims))


def capacitor_deck(mims):
    """The circuit of the gain_cds bench at its operating point, for the values of the MIMs on the summing
    nodes alone. The deck is the same, so a mismatch sample draws the same values as the stage run would."""
    return bench_deck("model capacitors: MIMs of the CDS core", "gain_cds.sp",
                      control=["set num_threads=1", "op", *mim_prints(mims)])


def ota_deck():
    """The OTA of the ota bench: gain at 10 Hz over the output range, and input capacitance at 100 kHz."""
    control = ["set num_threads=1"]
    for index, offset in enumerate(OUTPUT_OFFSETS):
        drop = max(0.0, 0.0335 + 0.1117 * offset)
        control += [
            f"alter voffp dc = {offset}", f"alter voffn dc = {offset}",
            f"alter vdropp dc = {drop:.5f}", f"alter vdropn dc = {drop:.5f}",
            "op",
            "let output = v(outp) - v(outn)",
            f"echo \"ota_output_{index}_v = $&output\"",
            "ac lin 1 10 10",
            "let gain = mag((v(outp) - v(outn))/(v(inp) - v(inn)))",
            f"echo \"ota_gain_{index} = $&gain\"",
        ]
    control += [
        "alter voffp dc = 0", "alter voffn dc = 0", "alter vdropp dc = 0.0335", "alter vdropn dc = 0.0335",
        "ac lin 1 100k 100k",
        "let input_f = imag(-i(vsigp)/v(inp))/(2*pi*100k)",
        "echo \"ota_input_f = $&input_f\"",
    ]
    return bench_deck("model OTA: open-loop gain over the output range", "ota.sp", control=control)


def chain_deck():
    """The whole channel at gain 8: line 1 calibrates, lines 2 and 3 take the two steps, line 4 converts line 3."""
    low, high = (fraction * CALIBRATION_STEP for fraction in model.STEP_FRACTIONS)
    lines = header("model chain: whole channel, two pixel steps at gain 8")[:-1]
    lines += [
        f".include {ROOT}/spice/carmine_channel.spice",
        f".include {ROOT}/benches/common/phases.sp",
        *photodiode((CALIBRATION_STEP, low, high), (20.3, 40.3)),
        "vq_gain gain 0 {vdd}",
        "xdut vdd 0 ibias vrst pix refp refn vcm rst samp pre rd_b wr_r wr_s rd_r rd_s rd ph1e ph1 ph2",
        "+ gain gain gain gain outp outn carmine_channel",
        f".include {ROOT}/benches/common/column_load.sp",
        ".control",
        "set num_threads=1",
        "* As in the hold run, the shared levels need a tighter reltol than the default",
        "option reltol=1e-5",
        "save v(outp) v(outn) v(pix) v(samp) v(photo)",
        CALIBRATION.format(stop="73.95u"),
        "let vout_diff = v(outp) - v(outn)",
        *step_measures(),
    ]
    for line, label in ((2, "low"), (3, "high")):
        lines += [f"meas tran output find vout_diff at={line * 20 + 13.9}u", f"let output_{label}_v = output",
                  f"print output_{label}_v"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pixel_deck():
    """The pixel node with its reset device and F1 onto Cb, the same three lines as the chain run."""
    low, high = (fraction * CALIBRATION_STEP for fraction in model.STEP_FRACTIONS)
    lines = header("model pixel: pixel node, reset device and pixel follower, two pixel steps")
    lines += [
        f".include {ROOT}/benches/common/phases.sp",
        *photodiode((CALIBRATION_STEP, low, high), (20.3, 40.3)),
        *pixel_reset(),
        *pixel_follower(),
        ".control",
        "set num_threads=1",
        "save v(pix) v(samp) v(photo)",
        CALIBRATION.format(stop="56.5u"),
        *step_measures(),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# NOISE DECKS
# Each event is a .noise run of the blocks that take part in it, held in that event's configuration. Floating
# nodes get their DC level through a 1e12 H inductor, which is open from 1 Hz up.

def aid(node, level):
    name = node.replace(".", "_")
    return [f"vaid_{name} aid_{name} 0 {level}", f"laid_{name} {node} aid_{name} 1e12"]


def summing_aids(held_output):
    """Summing nodes held at the levels of a held output, and the CMFB's control node at its refresh level.

    The SC CMFB holds its control node on capacitors alone. Its aid follows vcmfb plus the output common
    mode less vcm, which closes the common-mode loop at DC.
    """
    offset = held_output / 2
    return [
        f"vaid_inn aid_inn outp {-offset}", "laid_inn xcore.inn aid_inn 1e12",
        f"vaid_inp aid_inp outn {offset}", "laid_inp xcore.inp aid_inp 1e12",
        "ecm_p aid_cm_p vcmfb outp 0 0.5",
        "ecm_n aid_cm_n aid_cm_p outn 0 0.5",
        "ecm_ref aid_cm aid_cm_n vcm 0 -1",
        "laid_cm cmfb aid_cm 1e12",
    ]


def noise_control(name, output, probe, before=()):
    """The noise run of a deck. Its input source reaches the probed node through 1 aF, which only gives
    ngspice a finite input gain."""
    return ["vnoise_in noise_in 0 dc 0 ac 1", f"cnoise_in noise_in {probe} 1a",
            ".control", "set num_threads=1", "set filetype=ascii", "op", *before,
            f"noise {output} vnoise_in dec 20 1 1g 1", "setplot previous", f"write {name}.raw",
            "echo \"noise_done = 1\"", ".endc", ".end", ""]


def noise_cb_deck(name, pixel_level):
    """F1 onto Cb with pix floating on C_pd, the reset device off."""
    lines = header(f"model noise: pixel follower onto Cb, pix at {pixel_level} V")
    lines += [f".include {ROOT}/benches/common/pixel.sp", *aid("pix", pixel_level),
              *phase_levels(("samp",), ("rst", "samp")), *pixel_reset(), *pixel_follower()]
    return "\n".join(lines + noise_control(name, "v(cb)", "cb"))


def noise_copy_deck(name, store, level):
    """F2 copying Cb onto Cr or Cs, Cb floating at the level it holds."""
    write = "wr_r" if store == "cr" else "wr_s"
    other = "cs" if store == "cr" else "cr"
    lines = header(f"model noise: transfer follower onto {store.capitalize()}, Cb at {level} V")
    lines += [f"xcb cb 0 {MIM_1PF}", *aid("cb", level), *aid(other, level),
              *phase_levels(("rd_b", write), ("pre", "rd_b", "rd_r", "rd_s", "wr_r", "wr_s")),
              *transfer_follower()]
    return "\n".join(lines + noise_control(name, f"v({store})", store))


def noise_stage_deck(name, configuration, gain, level, held_output):
    """F2 reading Cr into the bank in ph1, or Cs into the amplifying stage in ph2."""
    store, read = ("cr", "rd_r") if configuration == "ph1" else ("cs", "rd_s")
    phases = ("rd", "ph1e", "ph1") if configuration == "ph1" else ("rd", "ph2", "hold", "hold_e")
    groups = tuple(f"gain{index}" for index in range(model.GAINS.index(gain) + 1))
    lines = header(f"model noise: stage in {configuration} at gain {gain}, {store.capitalize()} at {level} V")
    lines += [f"xcb cb 0 {MIM_1PF}", *aid("cb", RESET_LEVEL), *aid("cr", RESET_LEVEL if store == "cr" else level),
              *aid("cs", level),
              *phase_levels((read,) + phases + groups,
                            ("pre", "rd_b", "rd_r", "rd_s", "wr_r", "wr_s", "rd", "ph1e", "ph1", "ph2",
                             "gain0", "gain1", "gain2", "gain3", "hold", "hold_e")),
              *transfer_follower(), *core(), *summing_aids(held_output)]
    if configuration == "ph2":
        return "\n".join(lines + noise_control(name, "v(xload.plate_ap,xload.plate_an)", "xload.plate_ap"))

    # The charge left on each summing node when ph1e opens reaches the output as (Cf plate) + (Cu/Cf)(each
    # bank plate) - (Ctot/Cf)(summing node), all at that instant, so the terms are combined before the
    # noise is integrated. Each plate's weight comes from an AC run with ph1e open.
    frozen_lines, weights = noise.frozen_charge("xcore", "cr", gain, os.environ["SIGNOFF_VDD"])
    lines += frozen_lines
    return "\n".join(lines + noise_control(name, "v(frozen)", "xcore.inn", weights))


def noise_decks(gains):
    """{(gain, event): (run name, deck, CDS interval)}. Reset events are run at the reset level once, and
    signal events at each setting's full scale."""
    decks = {}
    for gain in gains:
        signal = round(RESET_LEVEL - model.FULL_SCALE[gain], 6)
        full_output = round(-model.OUTPUT_SWING / 2 + gain * model.FULL_SCALE[gain], 6)
        names = {event: f"noise_{event}" if event in ("f1_cb_reset", "f2_cr") else f"noise_{event}_g{gain}"
                 for event in model.NOISE_EVENTS}
        decks[gain, "f1_cb_reset"] = (names["f1_cb_reset"], noise_cb_deck(names["f1_cb_reset"], RESET_LEVEL),
                                      F1_INTERVAL)
        decks[gain, "f1_cb_signal"] = (names["f1_cb_signal"], noise_cb_deck(names["f1_cb_signal"], signal),
                                       F1_INTERVAL)
        decks[gain, "f2_cr"] = (names["f2_cr"], noise_copy_deck(names["f2_cr"], "cr", RESET_LEVEL), F2_INTERVAL)
        decks[gain, "f2_cs"] = (names["f2_cs"], noise_copy_deck(names["f2_cs"], "cs", signal), F2_INTERVAL)
        decks[gain, "ph1_bank"] = (names["ph1_bank"],
                                   noise_stage_deck(names["ph1_bank"], "ph1", gain, RESET_LEVEL, 0.0), BANK_INTERVAL)
        decks[gain, "ph2_output"] = (names["ph2_output"],
                                     noise_stage_deck(names["ph2_output"], "ph2", gain, signal, full_output),
                                     BANK_INTERVAL)
    return decks


# READING THE RUNS

def read_transfers(path):
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 4 or table.shape[0] < 50:
        raise ValueError(f"{path}: expected four columns of the DC sweep, got shape {table.shape}")
    if not np.allclose(table[:, 0], table[:, 2]):
        raise ValueError(f"{path}: the two transfers have different sweeps")
    return model.Transfer(table[:, 0], table[:, 1]), model.Transfer(table[:, 0], table[:, 3])


def read_holds(log):
    """{block: Transfer} of the holds and shares of Cb, Cr and Cs; every level must be printed exactly once."""
    found = figures.read_single(log, [f"{name}_{index}" for index in range(len(LEVELS))
                                      for name, _, _ in HOLD_SAMPLES])
    column = {name: [found[f"{name}_{index}"] for index in range(len(LEVELS))] for name, _, _ in HOLD_SAMPLES}
    return {
        "hold_cb": model.Transfer(column["f1_cb"], column["held_cb"]),
        "share_cb": model.Transfer(column["held_cb"], column["xin_cb"]),
        "hold_cr": model.Transfer(column["f2_cr"], column["held_cr"]),
        "share_cr": model.Transfer(column["held_cr"], column["xin_cr"]),
        "hold_cs": model.Transfer(column["f2_cs"], column["held_cs"]),
        "share_cs": model.Transfer(column["held_cs"], column["xin_cs"]),
    }


def read_levels(log):
    names = [f"pix_{kind}_{label}_v" for label in ("low", "high") for kind in ("reset", "signal")]
    found = figures.read_single(log, names + ["c_pd_ff"])
    levels = model.PixelLevels.from_run([found["pix_reset_low_v"], found["pix_reset_high_v"]],
                                        [found["pix_signal_low_v"], found["pix_signal_high_v"]])
    return levels, found["c_pd_ff"]


def chain_error_pct(log):
    """Gain error of the transistor chain at gain 8 from its two measured steps and outputs, in %."""
    levels, _ = read_levels(log)
    outputs = figures.read_single(log, ["output_low_v", "output_high_v"])
    low, high = levels.steps(8)
    return ((outputs["output_high_v"] - outputs["output_low_v"]) / (high - low) / 8 - 1) * 100


def read_ota(log):
    count = len(OUTPUT_OFFSETS)
    found = figures.read_single(log, [f"ota_output_{index}_v" for index in range(count)]
                                + [f"ota_gain_{index}" for index in range(count)] + ["ota_input_f"])
    outputs = np.array([found[f"ota_output_{index}_v"] for index in range(count)])
    gains = np.array([found[f"ota_gain_{index}"] for index in range(count)])
    return outputs, gains, found["ota_input_f"]


def read_mims(log, mims):
    found = figures.read_single(log, [f"mim_{index}_f" for index in range(len(mims))])
    return {path: found[f"mim_{index}_f"] for index, path in enumerate(mims)}


def read_stage(log):
    """The stage's own gain at each setting from the gain_cds run: n Cu/Cf of the kit's MIM law, with its error."""
    found = figures.read_single(log, [f"error_g{gain}_pct" for gain in model.GAINS] + ["cu_over_cf"])
    return {gain: gain * found["cu_over_cf"] * (1 + found[f"error_g{gain}_pct"] / 100) for gain in model.GAINS}


def event_variance(folder, name, log, interval):
    figures.read_single(log, ["noise_done"])
    raw = Path(folder) / f"{name}.raw"
    vectors = noise.read_raw(raw)
    frequency, total, flicker = noise.split_spectrum(vectors)
    return noise.sampled_variance(frequency, total, flicker, interval)


# RUNS

def run_all(folder, decks, parallel):
    """Run {name: deck} with at most that many ngspice runs at once, in the order given; {name: log}."""
    environment = {**os.environ, "ROOT": str(ROOT)}
    pending = list(decks.items())
    running, logs, seconds = {}, {}, {}
    try:
        while pending or running:
            while pending and len(running) < parallel:
                name, text = pending.pop(0)
                running[name] = (ngspice.Run(folder, name, text, env=environment), time.monotonic())
            time.sleep(0.2)
            for name, (run, started) in list(running.items()):
                if run.process.poll() is not None:
                    del running[name]
                    logs[name] = run.finish()
                    seconds[name] = time.monotonic() - started
    finally:
        for run, _ in running.values():
            run.stop()
    return logs, seconds


# MAIN

def compose(chain, folder):
    """Print the model's terms, gain errors and linearity, and keep the curves for records."""
    lines = [f"loss_{name}_pct = {(1 - value) * 100:.4f}" for name, value in chain.terms(8).items()]
    lines += [f"gain_error_g{gain}_pct = {chain.gain_error_pct(gain):.4f}" for gain in model.GAINS]
    rows = ["gain,pixel_step_v,deviation_pct"]
    for gain in model.GAINS:
        steps, deviation = chain.linearity(gain)
        lines.append(f"inl_g{gain}_pct = {np.max(np.abs(deviation)):.4f}")
        rows += [f"{gain},{step:.6f},{value:.6f}" for step, value in zip(steps, deviation)]
    print("\n".join(lines))
    (folder / "linearity.csv").write_text("\n".join(rows) + "\n")


def main(with_chain, noise_gains):
    started = time.monotonic()
    folder = Path(os.environ["SIGNOFF_DIR"])
    capacitors = model.core_capacitors(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    mims = sorted({capacitor.path for capacitor in capacitors
                   if capacitor.is_mim and set(capacitor.nodes) & set(model.SUMMING_NODES)})
    events = noise_decks(noise_gains)

    # The transistor chain is the longest run, so it starts first and the block runs share the other slot
    decks = {"chain": chain_deck()} if with_chain else {"pixel": pixel_deck()}
    decks["stage" if with_chain else "capacitors"] = stage_deck(mims) if with_chain else capacitor_deck(mims)
    decks.update({"transfer": transfer_deck(), "hold": hold_deck(), "ota": ota_deck()})
    decks.update({name: text for name, text, _ in events.values()})
    logs, seconds = run_all(folder, decks, PARALLEL_RUNS if with_chain else 1)

    f1, f2 = read_transfers(folder / "transfer.txt")
    holds = read_holds(logs["hold"])
    mim_values = read_mims(logs["stage" if with_chain else "capacitors"], mims)
    outputs, ota_gains, ota_input = read_ota(logs["ota"])
    levels, c_pd = read_levels(logs["chain" if with_chain else "pixel"])
    variances = {key: event_variance(folder, name, logs[name], interval)
                 for key, (name, _, interval) in events.items()}
    for name, _, _ in events.values():
        (folder / f"{name}.raw").unlink(missing_ok=True)

    # STAGE
    summing = model.summing_node_capacitance(capacitors, mim_values)
    stage = model.Stage(plus=summing["inn"], minus=summing["inp"], ota_input=ota_input)
    ota_gain = {gain: model.effective_ota_gain(outputs, ota_gains, *model.output_span(gain)) for gain in model.GAINS}
    stage_gains = {gain: stage.gain(gain, ota_gain[gain]) for gain in model.GAINS}

    source = "transistor chain" if with_chain else "pixel run"
    print("* figures of the model from block runs, the leaf cells schematic and cds_core extracted; "
          "stage_g*_block and chain_* are transistor runs of the stage and the whole channel")
    print(f"* block runs at this corner, {time.monotonic() - started:.0f} s, "
          f"pixel levels from the {source}: reset {levels.reset:.4f} V, "
          f"steps {levels.steps(8)[0] * 1000:.2f} and {levels.steps(8)[1] * 1000:.2f} mV")
    low, high = levels.signals(8)
    print(f"f1_gain_error_pct = {(f1.secant(low, high) - 1) * 100:.4f}")
    print(f"f2_gain_error_pct = {(f2.secant(low, high) - 1) * 100:.4f}")
    print(f"c_pd_ff = {c_pd:.3f}")
    print(f"pixel_reset_v = {levels.reset:.4f}")
    print(f"cu_over_cf = {stage.unit_over_feedback():.5f}")
    print(f"stage_beta = {stage.beta():.5f}")
    print(f"ota_input_ff = {ota_input * 1e15:.1f}")
    print(f"ota_a0_g8_db = {20 * np.log10(ota_gain[8]):.2f}")
    for gain in model.GAINS:
        print(f"stage_g{gain}_model = {stage_gains[gain]:.5f}")
    if with_chain:
        block_stage = read_stage(logs["stage"])
        for gain in model.GAINS:
            print(f"stage_g{gain}_block = {block_stage[gain]:.5f}")
            print(f"stage_g{gain}_delta_pct = {(stage_gains[gain] / block_stage[gain] - 1) * 100:.4f}")

    chain = model.Chain(f1=f1, f2=f2, levels=levels, stage=stage_gains, **holds)

    # A block far off its design (a planted fault) can carry a level outside the range its run measured.
    # The model then predicts nothing, and the gain and noise figures read as not measured.
    try:
        compose(chain, folder)
        gains_to = {gain: {"f1_cb_reset": chain.gain_to("cb", gain), "f1_cb_signal": chain.gain_to("cb", gain),
                           "f2_cr": chain.gain_to("cs", gain, "cr"), "f2_cs": chain.gain_to("cs", gain),
                           "ph1_bank": chain.gain(gain), "ph2_output": chain.gain(gain)} for gain in model.GAINS}
    except model.OutOfRange as error:
        print(f"* the model cannot compose the chain: {error}")
        gains_to = None

    if gains_to is not None and noise_gains:
        print("* noise estimate from .noise of each event's blocks, switch kT/C included, referred to the pixel"
              " node; ngspice has no periodic noise analysis")
        for gain in noise_gains:
            referred = {event: (variances[gain, event], gains_to[gain][event]) for event in model.NOISE_EVENTS}
            if gain == 8:
                for event, (variance, to_node) in referred.items():
                    print(f"event_{event}_uv = {np.sqrt(variance) / to_node * 1e6:.2f}")
            print(f"noise_g{gain}_uv = {model.readout_noise(referred) * 1e6:.2f}")

    for name, value in seconds.items():
        print(f"* {name} run {value:.0f} s")
    if with_chain:
        low_step, high_step = levels.steps(8)
        print(f"chain_step_low_mv = {low_step * 1000:.3f}")
        print(f"chain_step_high_mv = {high_step * 1000:.3f}")
        chain_error = chain_error_pct(logs["chain"])
        print(f"chain_error_g8_pct = {chain_error:.4f}")
        if gains_to is not None:
            print(f"gain_g8_delta_pp = {chain.gain_error_pct(8) - chain_error:.4f}")
    print(f"* model bench {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    try:
        # CI runs the chain and the gain-8 noise; records run the blocks alone, with the noise at every gain
        # where they ask for it
        arguments = sys.argv[1:]
        blocks_only = "--blocks" in arguments
        main(with_chain=not blocks_only,
             noise_gains=model.GAINS if "--noise" in arguments else () if blocks_only else (8,))
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
