"""Readout noise at gain 8 referred to the pixel node, from .noise in each sampling configuration."""

import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path.cwd()))

from carmine import noise  # noqa: E402

ROOT = Path.cwd()
RESET_LEVEL = 1.2
SIGNAL_LEVELS = (1.2, 1.05)  # dark and gain-8 full scale
VCM = 0.85
F1_INTERVAL = 14e-6  # falling edges of samp
F2_INTERVAL = 2e-6  # wr_r and wr_s copies
BANK_INTERVAL = 10.05e-6  # ph1e opening to the end of the valid output
PROBE_HZ = 1e3

PHASES = ("rst", "samp", "pre", "rd_b", "wr_r", "wr_s", "rd_r", "rd_s", "rd",
          "ph1e", "ph1", "ph2", "gain0", "gain1", "gain2", "gain3")
GAIN8 = ("gain0", "gain1", "gain2", "gain3")

# Phases high in each configuration, and the nodes left floating there
CONFIGURATIONS = {
    "cb": (("samp", "ph2") + GAIN8, ("xin", "cr", "cs", "line", "summing")),
    "cr": (("rd_b", "wr_r", "ph2") + GAIN8, ("cb", "cs", "line", "summing")),
    "cs": (("rd_b", "wr_s", "ph2") + GAIN8, ("cb", "cr", "line", "summing")),
    "ph1": (("rd_r", "rd", "ph1e", "ph1") + GAIN8, ("cr", "cb", "cs", "reset")),
    "ph2": (("rd_s", "rd", "ph2") + GAIN8, ("cs", "cb", "cr", "summing")),
}

CHANNEL = """xdut vdd 0 ibias vrst pix refp refn vcm rst samp pre rd_b wr_r wr_s rd_r rd_s rd ph1e ph1 ph2
+ gain0 gain1 gain2 gain3 outp outn carmine_channel"""


# DECKS

def phase_sources(high):
    lines = []
    for phase in PHASES:
        level = "{vdd}" if phase in high else "0"
        lines.append(f"vq_{phase} q_{phase} 0 {level}")
        lines.append(f"r_{phase} q_{phase} {phase} 200")
    return lines


def aids(floating, reset_level, signal_level, held_output):
    """Inductors that give floating nodes their DC level and are open from 1 Hz up."""
    levels = {"xin": RESET_LEVEL, "cb": reset_level, "cr": reset_level, "cs": signal_level}
    lines = []
    for node in floating:
        if node in levels:
            lines.append(f"vaid_{node} aid_{node} 0 {levels[node]}")
            lines.append(f"laid_{node} xdut.{node} aid_{node} 1e12")
        elif node == "line":
            lines.append(f"vaid_linep aid_linep 0 {signal_level}")
            lines.append("laid_linep xdut.xcds.linep aid_linep 1e12")
            lines.append(f"vaid_linem aid_linem 0 {VCM}")
            lines.append("laid_linem xdut.xcds.linem aid_linem 1e12")
        elif node in ("summing", "reset"):
            # A DC source in series sets the held output, so the OTA sits at the dark
            # (or full-scale) level of ph2 rather than at its reset point.
            offset = 0.0 if node == "reset" else held_output / 2
            lines.append(f"vaid_inn aid_inn outp {-offset}")
            lines.append("laid_inn xdut.xcds.inn aid_inn 1e12")
            lines.append(f"vaid_inp aid_inp outn {offset}")
            lines.append("laid_inp xdut.xcds.inp aid_inp 1e12")

    # The SC CMFB holds its control node on capacitors alone. Its aid follows
    # vcmfb + (output common mode - vcm), which closes the common-mode loop at DC.
    lines += [
        "ecm_p aid_cm_p xdut.vcmfb outp 0 0.5",
        "ecm_n aid_cm_n aid_cm_p outn 0 0.5",
        "ecm_ref aid_cm aid_cm_n vcm 0 -1",
        "laid_cm xdut.xcds.cmfb aid_cm 1e12",
    ]
    return lines


def deck(name, configuration, pixel_level, reset_level, signal_level):
    high, floating = CONFIGURATIONS[configuration]
    held_output = -0.6 + 8 * (reset_level - signal_level)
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
        "xcpd pix pd sky130_fd_pr__cap_mim_m3_1 W=2.9 L=2.9 MF=1 m=1",
        "vpd pd 0 dc 0 ac 0",
        f"vaid_pix aid_pix 0 {pixel_level}",
        "laid_pix pix aid_pix 1e14",
        "",
        "* PHASES",
        *phase_sources(high),
        "",
        CHANNEL,
        f".include {ROOT}/benches/common/mux_load.sp",
        "",
        "* OPERATING-POINT AIDS",
        *aids(floating, reset_level, signal_level, held_output),
        "",
    ]
    control = ["set num_threads=1", "set filetype=ascii", "op"]

    if configuration == "cb":
        output = "v(xdut.cb)"
        lines += ["ixin 0 xdut.xin dc 0 ac 0"]
        control += [
            "alter vpd acmag=1",
            f"ac lin 1 {PROBE_HZ} {PROBE_HZ}",
            "let gain_f1 = mag(v(xdut.cb)/v(pix))",
            "print gain_f1",
            "alter vpd acmag=0",
            "alter ixin acmag=1",
            f"ac lin 1 {PROBE_HZ} {PROBE_HZ}",
            f"let c_xin = 1/(2*pi*{PROBE_HZ}*mag(v(xdut.xin)))",
            "print c_xin",
            "alter ixin acmag=0",
        ]
    elif configuration in ("cr", "cs"):
        output = f"v(xdut.{configuration})"
        lines += ["icb 0 xdut.cb dc 0 ac 0"]
        control += [
            "alter icb acmag=1",
            f"ac lin 1 {PROBE_HZ} {PROBE_HZ}",
            f"let gain_f2 = mag(v(xdut.{configuration})/v(xdut.cb))",
            f"let c_cb_xin = 1/(2*pi*{PROBE_HZ}*mag(v(xdut.cb)))",
            "print gain_f2 c_cb_xin",
            "alter icb acmag=0",
        ]
    elif configuration == "ph1":
        # The charge left on each summing node when ph1e opens reaches the output as
        # (Cf plate) + (Cu/Cf)(each bank plate) - (Ctot/Cf)(summing node), all at that
        # instant, so the terms are combined before the noise is integrated. The plus bank
        # is taken at its unit plates because the gain switches filter linep above 100 MHz.
        output = "v(frozen)"
        lines += [
            "icr 0 xdut.cr dc 0 ac 0",
            "e_plate plate 0 xdut.xcds.cfp xdut.xcds.cfn 1",
            "e_bg0 bank0 plate xdut.xcds.bg0 0 1",
            "e_bg1 bank1 bank0 xdut.xcds.bg1 0 1",
            "e_bg2 bank2 bank1 xdut.xcds.bg2 0 2",
            "e_bg3 bank3 bank2 xdut.xcds.bg3 0 4",
            "e_line line bank3 xdut.xcds.linem 0 -8",
            "e_node frozen line xdut.xcds.inn xdut.xcds.inp -10",
        ]
        control += [
            "alter vq_ph1e dc=0",
            "alter icr acmag=1",
            f"ac lin 1 {PROBE_HZ * 10} {PROBE_HZ * 10}",
            "let line_share = mag(v(xdut.xcds.inn)/v(xdut.xcds.linep))",
            "set line_share = $&line_share",
            "alter icr acmag=0",
            "alter vrefps acmag=1",
            f"ac lin 1 {PROBE_HZ * 10} {PROBE_HZ * 10}",
            "let plate_share = mag(v(xdut.xcds.inn)/v(xdut.xcds.cfp))",
            "alter vrefps acmag=0",
            f"alter vq_ph1e dc={os.environ['SIGNOFF_VDD']}",
            "let bank_over_cf = $line_share/plate_share",
            "let total_over_cf = 1/plate_share",
            "print bank_over_cf total_over_cf",
            "let unit_over_cf = bank_over_cf/8",
            "let gain_node = -total_over_cf",
            "let gain_unit = unit_over_cf",
            "let gain_pair = 2*unit_over_cf",
            "let gain_quad = 4*unit_over_cf",
            "let gain_line = -bank_over_cf",
            "alter e_bg0 gain=$&gain_unit",
            "alter e_bg1 gain=$&gain_unit",
            "alter e_bg2 gain=$&gain_pair",
            "alter e_bg3 gain=$&gain_quad",
            "alter e_line gain=$&gain_line",
            "alter e_node gain=$&gain_node",
        ]
    else:
        output = "v(muxp,muxn)"
        lines += ["ics 0 xdut.cs dc 0 ac 0"]
        control += [
            "alter ics acmag=1",
            f"ac lin 1 {PROBE_HZ} {PROBE_HZ}",
            "let gain_stage = mag(v(muxp,muxn)/v(xdut.cs))",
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


def simulate(name, text):
    folder = Path(os.environ["SIGNOFF_DIR"])
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name} (exit {result.returncode})")
    for marker in ("Fatal", "Error", "aborted", "singular"):
        if marker in log:
            raise RuntimeError(f"{name}: '{marker}' in the ngspice log")
    return log, folder / f"{name}.raw"


# EVENTS

def main():
    started = time.monotonic()
    runs = {
        "cb_reset": ("cb", RESET_LEVEL, RESET_LEVEL, RESET_LEVEL),
        "cr": ("cr", RESET_LEVEL, RESET_LEVEL, RESET_LEVEL),
        "ph1": ("ph1", RESET_LEVEL, RESET_LEVEL, RESET_LEVEL),
    }
    for level in SIGNAL_LEVELS:
        tag = f"{level * 1000:.0f}"
        runs[f"cb_signal_{tag}"] = ("cb", level, RESET_LEVEL, level)
        runs[f"cs_{tag}"] = ("cs", RESET_LEVEL, RESET_LEVEL, level)
        runs[f"ph2_{tag}"] = ("ph2", RESET_LEVEL, RESET_LEVEL, level)

    def run(name):
        return name, simulate(name, deck(name, *runs[name]))

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(pool.map(run, runs))

    figures = {}
    variances = {}
    for name, (log, raw) in results.items():
        configuration = runs[name][0]
        wanted = {"cb": ["gain_f1", "c_xin"], "cr": ["gain_f2", "c_cb_xin"], "cs": ["gain_f2", "c_cb_xin"],
                  "ph1": ["bank_over_cf", "total_over_cf"], "ph2": ["gain_stage"]}[configuration]
        figures[name] = noise.read_figures(log, wanted + ["noise_done"])
        frequency, total, flicker = noise.split_spectrum(noise.read_raw(raw))
        # F2 and the OTA meet the reset level at the end of ph1 and the signal level in
        # ph2, so their flicker is a CDS pair too, taken at the latest output read.
        interval = {"cb": F1_INTERVAL, "cr": F2_INTERVAL, "cs": F2_INTERVAL}.get(configuration, BANK_INTERVAL)
        variances[name] = noise.sampled_variance(frequency, total, flicker, interval)
        raw.unlink()

    # Chain gain from its parts: F1, two shares of xin, two passes of F2 and the stage
    gain_f1 = figures["cb_reset"]["gain_f1"]
    gain_f2 = figures["cr"]["gain_f2"]
    share = 1 - figures["cb_reset"]["c_xin"] / figures["cr"]["c_cb_xin"]
    gain_stage = figures["ph2_1200"]["gain_stage"]
    chain = gain_f1 * share * gain_f2 * share * gain_stage
    from_cb = share * gain_f2 * share * gain_stage
    from_cr = share * gain_stage

    signal_cb, cb_variance = noise.worst({n: v for n, v in variances.items() if n.startswith("cb_signal")})
    signal_cs, cs_variance = noise.worst({n: v for n, v in variances.items() if n.startswith("cs_")})
    signal_ph2, ph2_variance = noise.worst({n: v for n, v in variances.items() if n.startswith("ph2_")})
    events = {
        "f1_cb_reset": noise.refer(variances["cb_reset"], from_cb, chain),
        "f2_cr": noise.refer(variances["cr"], from_cr, chain),
        "f1_cb_signal": noise.refer(cb_variance, from_cb, chain),
        "f2_cs": noise.refer(cs_variance, from_cr, chain),
        "ph1_bank": noise.refer(variances["ph1"], 1.0, chain),
        "ph2_output": noise.refer(ph2_variance, 1.0, chain),
    }

    print("* estimate from .noise in each sampling configuration, switch kT/C included;"
          " ngspice has no periodic noise analysis")
    print(f"* worst signal level: Cb {signal_cb}, Cs {signal_cs}, ph2 {signal_ph2}")
    print(f"chain_gain = {chain:.4f}")
    print(f"bank_over_cf = {figures['ph1']['bank_over_cf']:.4f}")
    print(f"total_over_cf = {figures['ph1']['total_over_cf']:.4f}")
    for event, variance in events.items():
        print(f"event_{event}_uv = {variance ** 0.5 * 1e6:.2f}")
    print(f"noise_uv = {noise.total_rms(events.values()) * 1e6:.2f}")
    print(f"* {len(runs)} runs in {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
