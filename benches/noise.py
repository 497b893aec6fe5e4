"""Readout noise at gains 1 to 8 referred to the pixel node, from .noise in each sampling configuration."""

import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path.cwd()))

from carmine import ngspice, noise  # noqa: E402

ROOT = Path.cwd()
RESET_LEVEL = 1.2
PIXEL_FULL_SCALE = {1: 0.4, 2: 0.4, 4: 0.3, 8: 0.15}  # at the pixel node
OUTPUT_SWING = 1.2  # differential, dark at -0.6 V
VCM = 0.85
F1_INTERVAL = 14e-6  # falling edges of samp
F2_INTERVAL = 2e-6  # wr_r and wr_s copies
BANK_INTERVAL = 10.05e-6  # ph1e opening to the end of the valid output

# Capacitance is read from the imaginary part of the node admittance. At 105 C the off switches'
# leakage is a conductance that swamps the 1 kHz reading of xin, and 100 kHz is still far below
# every switch and follower pole.
PROBE_HZ = 1e5

# HIERARCHY
CHANNEL = "xdut"
STAGE = f"{CHANNEL}.xcore"
CMFB_NODE = f"{CHANNEL}.cmfb"

# Sources of the end-of-ph1 event, by instance path. The extracted core is flat and its devices
# are renumbered, so there the whole core is one source.
PH1_SOURCES = {
    "ota": (f"{STAGE}.xota", f"{STAGE}.xcmfb"),
    "f2": (f"{CHANNEL}.xf2",),
    "ref_switches": (f"{STAGE}.xsrp", f"{STAGE}.xsrn", "rrefp", "rrefn"),
    "offset_switches": (f"{STAGE}.xsep", f"{STAGE}.xsen"),
    "xin_switches": tuple(f"{CHANNEL}.xs{name}" for name in ("pre", "rdb", "rdr", "rds")),
    "bank_switches": (f"{STAGE}.xsrdp", f"{STAGE}.xsrdm")
    + tuple(f"{STAGE}.xs{kind}{group}" for kind in "gv" for group in range(4)),
    "bias": (f"{CHANNEL}.xbias",),
}
PH1_SOURCES_DRAWN = {
    "core": (STAGE,),
    "f2": PH1_SOURCES["f2"],
    "ref_sources": ("rrefp", "rrefn"),
    "xin_switches": PH1_SOURCES["xin_switches"],
    "bias": PH1_SOURCES["bias"],
}

PHASES = ("rst", "samp", "pre", "rd_b", "wr_r", "wr_s", "rd_r", "rd_s", "rd",
          "ph1e", "ph1", "ph2", "gain0", "gain1", "gain2", "gain3", "hold", "hold_e")

# Gain setting, its groups high and the units of each side's bank
GAIN_GROUPS = {1: ("gain0",), 2: ("gain0", "gain1"), 4: ("gain0", "gain1", "gain2"),
               8: ("gain0", "gain1", "gain2", "gain3")}
BANK_UNITS = 8
# The lower gains have no row, and the datasheet quotes them at tt and fast only, where they are run
LOWER_GAINS = (4, 2, 1)
LOWER_GAIN_CORNERS = ("tt", "fast")

# Phases high in each configuration besides the gain groups, and the nodes left floating there
CONFIGURATIONS = {
    "cb": (("samp", "ph2"), ("xin", "cr", "cs", "line", "summing")),
    "cr": (("rd_b", "wr_r", "ph2"), ("cb", "cs", "line", "summing")),
    "cs": (("rd_b", "wr_s", "ph2"), ("cb", "cr", "line", "summing")),
    "ph1": (("rd_r", "rd", "ph1e", "ph1"), ("cr", "cb", "cs", "reset")),
    "ph2": (("rd_s", "rd", "ph2", "hold", "hold_e"), ("cs", "cb", "cr", "summing")),
}

FIGURES = {"cb": ["gain_f1", "c_xin"], "cr": ["gain_f2", "c_cb_xin"], "cs": ["gain_f2", "c_cb_xin"],
           "ph1": ["bank_over_cf", "total_over_cf"], "ph2": ["gain_stage"]}

CHANNEL_LINE = f"""{CHANNEL} vdd 0 ibias vrst pix refp refn vcm rst samp pre rd_b wr_r wr_s rd_r rd_s rd ph1e ph1 ph2
+ gain0 gain1 gain2 gain3 outp outn carmine_channel"""


# DECKS

def pixel_capacitor(far_plate):
    """The bench's photodiode capacitor from benches/common/pixel.sp, its far plate on another node."""
    path = ROOT / "benches" / "common" / "pixel.sp"
    lines = [line for line in path.read_text().splitlines() if line.startswith("xcpd pix 0 ")]
    if len(lines) != 1:
        raise ValueError(f"{path}: expected one 'xcpd pix 0' line, found {len(lines)}")
    return lines[0].replace("xcpd pix 0 ", f"xcpd pix {far_plate} ", 1)


def phase_sources(high):
    lines = []
    for phase in PHASES:
        level = "{vdd}" if phase in high else "0"
        lines.append(f"vq_{phase} q_{phase} 0 {level}")
        lines.append(f"r_{phase} q_{phase} {phase} 200")
    return lines


def aids(floating, bank_level, held_output):
    """Inductors that give floating nodes their DC level and are open from 1 Hz up."""
    levels = {"xin": RESET_LEVEL, "cb": RESET_LEVEL, "cr": RESET_LEVEL, "cs": bank_level}
    lines = []
    for node in floating:
        if node in levels:
            lines.append(f"vaid_{node} aid_{node} 0 {levels[node]}")
            lines.append(f"laid_{node} {CHANNEL}.{node} aid_{node} 1e12")
        elif node == "line":
            lines.append(f"vaid_linep aid_linep 0 {bank_level}")
            lines.append(f"laid_linep {STAGE}.linep aid_linep 1e12")
            lines.append(f"vaid_linem aid_linem 0 {VCM}")
            lines.append(f"laid_linem {STAGE}.linem aid_linem 1e12")
        elif node in ("summing", "reset"):
            # A DC source in series sets the held output, so the OTA sits at the dark
            # (or full-scale) level of ph2 rather than at its reset point.
            offset = 0.0 if node == "reset" else held_output / 2
            lines.append(f"vaid_inn aid_inn outp {-offset}")
            lines.append(f"laid_inn {STAGE}.inn aid_inn 1e12")
            lines.append(f"vaid_inp aid_inp outn {offset}")
            lines.append(f"laid_inp {STAGE}.inp aid_inp 1e12")

    # The SC CMFB holds its control node on capacitors alone. Its aid follows
    # vcmfb + (output common mode - vcm), which closes the common-mode loop at DC.
    lines += [
        f"ecm_p aid_cm_p {CHANNEL}.vcmfb outp 0 0.5",
        "ecm_n aid_cm_n aid_cm_p outn 0 0.5",
        "ecm_ref aid_cm aid_cm_n vcm 0 -1",
        f"laid_cm {CMFB_NODE} aid_cm 1e12",
    ]
    return lines


def capacitance(name, node):
    """Control lines that print c_{name}, the capacitance of a node driven by the AC source i{name}."""
    return [
        f"alter i{name} acmag=1",
        f"ac lin 1 {PROBE_HZ} {PROBE_HZ}",
        f"let {name}_admittance = 1/v({node})",
        f"let c_{name} = imag({name}_admittance)/(2*pi*{PROBE_HZ})",
        f"print c_{name}",
        f"alter i{name} acmag=0",
    ]


def deck(name, configuration, gain, pixel_level, bank_level, held_output):
    phases, floating = CONFIGURATIONS[configuration]
    high = phases + GAIN_GROUPS[gain]
    lines = [
        f"Noise of the channel in configuration {configuration}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT}/spice/carmine_channel.spice",
        f".include {ROOT}/benches/common/levels.sp",
        "",
        "* PIXEL",
        "* pix floats on C_pd as in the sampling window. The photodiode reset is not part of",
        "* the figure, so the far plate of C_pd is a noiseless source, used only for the gain.",
        pixel_capacitor("pd"),
        "vpd pd 0 dc 0 ac 0",
        f"vaid_pix aid_pix 0 {pixel_level}",
        "laid_pix pix aid_pix 1e14",
        "",
        "* PHASES",
        *phase_sources(high),
        "",
        CHANNEL_LINE,
        f".include {ROOT}/benches/common/column_load.sp",
        "",
        "* OPERATING-POINT AIDS",
        *aids(floating, bank_level, held_output),
        "",
    ]
    control = ["set num_threads=1", "set filetype=ascii", "op"]

    if configuration == "cb":
        output = f"v({CHANNEL}.cb)"
        lines += [f"ixin 0 {CHANNEL}.xin dc 0 ac 0"]
        control += [
            "alter vpd acmag=1",
            f"ac lin 1 {PROBE_HZ} {PROBE_HZ}",
            f"let gain_f1 = mag(v({CHANNEL}.cb)/v(pix))",
            "print gain_f1",
            "alter vpd acmag=0",
            *capacitance("xin", f"{CHANNEL}.xin"),
        ]
    elif configuration in ("cr", "cs"):
        output = f"v({CHANNEL}.{configuration})"
        lines += [f"icb_xin 0 {CHANNEL}.cb dc 0 ac 0"]
        control += [
            *capacitance("cb_xin", f"{CHANNEL}.cb"),
            "alter icb_xin acmag=1",
            f"ac lin 1 {PROBE_HZ} {PROBE_HZ}",
            f"let gain_f2 = mag(v({CHANNEL}.{configuration})/v({CHANNEL}.cb))",
            "print gain_f2",
            "alter icb_xin acmag=0",
        ]
    elif configuration == "ph1":
        # The charge left on each summing node when ph1e opens reaches the output as
        # (Cf plate) + (Cu/Cf)(each bank plate) - (Ctot/Cf)(summing node), all at that
        # instant, so the terms are combined before the noise is integrated. The plus bank
        # is taken at its unit plates because the gain switches filter linep above 100 MHz.
        # Below gain 8 the unselected units sit on vcm but still hold charge on inn, so every
        # plate keeps its weight, and the measured bank ratio is shared by the selected units.
        output = "v(frozen)"
        frozen_lines, frozen_control = noise.frozen_charge(STAGE, f"{CHANNEL}.cr", gain, os.environ["SIGNOFF_VDD"],
                                                           probe=f"{PROBE_HZ}", units=BANK_UNITS)
        lines += frozen_lines
        control += frozen_control
    else:
        output = "v(xload.plate_ap,xload.plate_an)"
        lines += [f"ics 0 {CHANNEL}.cs dc 0 ac 0"]
        control += [
            "alter ics acmag=1",
            f"ac lin 1 {PROBE_HZ} {PROBE_HZ}",
            f"let gain_stage = mag(v(xload.plate_ap,xload.plate_an)/v({CHANNEL}.cs))",
            "print gain_stage",
            "alter ics acmag=0",
        ]

    control += [
        f"noise {output} vpd dec 20 1 1g 1",
        "setplot previous",
        f"write {name}.raw",
        "echo noise_done = 1",
    ]
    lines += [".control", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(name, configuration, gain=8, pixel_level=RESET_LEVEL, bank_level=RESET_LEVEL, held_output=-0.6):
    """One ngspice run: the figures that it prints and the vectors of its noise output."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = ngspice.run(folder, name, deck(name, configuration, gain, pixel_level, bank_level, held_output))
    figures = noise.read_figures(log, FIGURES[configuration] + ["noise_done"])
    raw = folder / f"{name}.raw"
    vectors = noise.read_raw(raw)
    raw.unlink()
    return figures, vectors


# EVENTS

def run_name(configuration, gain):
    return configuration if gain == 8 else f"{configuration}_g{gain}"


def signal_levels(gain, bank_over_cf, gain_f2):
    """Pixel level, bank level and held output at dark and at the full scale of a gain setting."""
    # Bank step from the stage's own gain, n Cu/Cf times F2, so that a full-scale pixel
    # moves the output by n times that full scale from dark at -0.6 V
    stage_gain = bank_over_cf * gain_f2
    full_scale_bank = RESET_LEVEL - gain * PIXEL_FULL_SCALE[gain] / stage_gain
    levels = {}
    for tag, pixel_level, bank_level in (("dark", RESET_LEVEL, RESET_LEVEL),
                                         ("full", RESET_LEVEL - PIXEL_FULL_SCALE[gain], full_scale_bank)):
        held_output = -OUTPUT_SWING / 2 + stage_gain * (RESET_LEVEL - bank_level)
        levels[tag] = (pixel_level, bank_level, held_output)
    return levels


def main():
    started = time.monotonic()
    figures = {}
    variances = {}

    def run(name, configuration, interval, **levels):
        figures[name], vectors = simulate(name, configuration, **levels)
        frequency, total, flicker = noise.split_spectrum(vectors)
        variances[name] = noise.sampled_variance(frequency, total, flicker, interval)
        return frequency, vectors

    # The reset-level runs come first because they give the stage gain that places full scale.
    # F2 and the OTA meet the reset level at the end of ph1 and the signal level in ph2,
    # so their flicker is a CDS pair too, taken at the latest output read.
    run("cb_reset", "cb", F1_INTERVAL)
    run("cr", "cr", F2_INTERVAL)
    frequency, ph1_vectors = run("ph1", "ph1", BANK_INTERVAL)
    drawn = noise.core_is_drawn(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    groups = PH1_SOURCES_DRAWN if drawn else PH1_SOURCES
    ph1_sources = noise.group_variances(frequency, noise.source_spectra(ph1_vectors), groups, BANK_INTERVAL)
    noise.check_sum(ph1_sources.values(), variances["ph1"])

    gain_f2 = figures["cr"]["gain_f2"]
    signals = {8: signal_levels(8, figures["ph1"]["bank_over_cf"], gain_f2)}
    for tag, (pixel_level, bank_level, held_output) in signals[8].items():
        levels = {"bank_level": bank_level, "held_output": held_output}
        run(f"cb_signal_{tag}", "cb", F1_INTERVAL, pixel_level=pixel_level, **levels)
        run(f"cs_{tag}", "cs", F2_INTERVAL, **levels)
        run(f"ph2_{tag}", "ph2", BANK_INTERVAL, **levels)

    # Lower gains. The reset-level samples and the dark signal samples are those of gain 8;
    # the signal samples at full scale are taken again at each setting's lower pixel level.
    lower_gains = LOWER_GAINS if os.environ.get("SIGNOFF_CORNER") in LOWER_GAIN_CORNERS else ()
    for gain in lower_gains:
        ph1 = run_name("ph1", gain)
        run(ph1, "ph1", BANK_INTERVAL, gain=gain)
        signals[gain] = signal_levels(gain, figures[ph1]["bank_over_cf"], gain_f2)
        for tag, (_, bank_level, held_output) in signals[gain].items():
            run(f"{run_name('ph2', gain)}_{tag}", "ph2", BANK_INTERVAL, gain=gain,
                bank_level=bank_level, held_output=held_output)
        pixel_level, bank_level, held_output = signals[gain]["full"]
        levels = {"bank_level": bank_level, "held_output": held_output}
        run(f"{run_name('cb_signal', gain)}_full", "cb", F1_INTERVAL, pixel_level=pixel_level, **levels)
        run(f"{run_name('cs', gain)}_full", "cs", F2_INTERVAL, **levels)

    def worst_level(prefix, gain):
        # A level with no run of its own at this setting is the same as gain 8's
        names = [f"{run_name(prefix, gain)}_{tag}" for tag in signals[gain]]
        names = [name if name in variances else name.replace(run_name(prefix, gain), prefix) for name in names]
        return noise.worst({name: variances[name] for name in names})

    # Chain gain from its parts: F1, two shares of xin, two passes of F2 and the stage
    c_xin = figures["cb_reset"]["c_xin"]
    share = 1 - c_xin / figures["cr"]["c_cb_xin"]
    chains = {}
    events = {}
    signal_cb, signal_cs, signal_ph2 = {}, {}, {}
    for gain in signals:
        signal_cb[gain], cb_variance = worst_level("cb_signal", gain)
        signal_cs[gain], cs_variance = worst_level("cs", gain)
        signal_ph2[gain], ph2_variance = worst_level("ph2", gain)
        parts = {"gain_f1": figures["cb_reset"]["gain_f1"], "xin_share": share, "gain_f2": gain_f2,
                 "gain_stage": figures[f"{run_name('ph2', gain)}_dark"]["gain_stage"]}
        setting = {"f1_cb_reset": variances["cb_reset"], "f2_cr": variances["cr"],
                   "f1_cb_signal": cb_variance, "f2_cs": cs_variance,
                   "ph1_bank": variances[run_name("ph1", gain)], "ph2_output": ph2_variance}
        chains[gain], events[gain] = noise.setting_events(setting, parts)
    totals = {gain: noise.total_rms(events[gain].values()) for gain in signals}
    chain = chains[8]

    print("* estimate from .noise in each sampling configuration, switch kT/C included;"
          " ngspice has no periodic noise analysis")
    print(f"* worst signal level: Cb {signal_cb[8]}, Cs {signal_cs[8]}, ph2 {signal_ph2[8]}")
    print("* end-of-ph1 sources: " + ("the extracted core as one" if drawn else "by instance in the core"))
    print(f"chain_gain = {chain:.4f}")
    print(f"c_xin_ff = {c_xin * 1e15:.3f}")
    print(f"xin_share = {share:.5f}")
    print(f"bank_over_cf = {figures['ph1']['bank_over_cf']:.4f}")
    print(f"total_over_cf = {figures['ph1']['total_over_cf']:.4f}")
    print(f"full_scale_bank_v = {signals[8]['full'][1]:.4f}")
    for event, variance in events[8].items():
        print(f"event_{event}_uv = {variance ** 0.5 * 1e6:.2f}")
    for source, variance in ph1_sources.items():
        print(f"event_ph1_{source}_uv = {noise.refer(variance, 1.0, chain) ** 0.5 * 1e6:.2f}")
    print(f"noise_uv = {totals[8] * 1e6:.2f}")

    if lower_gains:
        print("* gains 4, 2 and 1 share the reset-level samples of gain 8")
    else:
        print(f"* gains 4, 2 and 1 are run at {' and '.join(LOWER_GAIN_CORNERS)} only")
    for gain in lower_gains:
        print(f"* gain {gain} worst signal level: Cb {signal_cb[gain]}, Cs {signal_cs[gain]}, ph2 {signal_ph2[gain]}")
    for gain in lower_gains:
        print(f"chain_gain_g{gain} = {chains[gain]:.4f}")
        print(f"bank_over_cf_g{gain} = {figures[run_name('ph1', gain)]['bank_over_cf']:.4f}")
        print(f"full_scale_bank_g{gain}_v = {signals[gain]['full'][1]:.4f}")
        for event in ("f1_cb_signal", "f2_cs", "ph1_bank", "ph2_output"):
            print(f"event_g{gain}_{event}_uv = {events[gain][event] ** 0.5 * 1e6:.2f}")
    for gain in sorted(totals):
        print(f"noise_g{gain}_uv = {totals[gain] * 1e6:.2f}")
    print(f"* {len(variances)} runs in {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
