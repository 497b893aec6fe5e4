"""Gain model of the channel from block runs at one corner, against the transistor chain at gain 8."""

import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path.cwd()))

from carmine import figures, model, ngspice  # noqa: E402

ROOT = Path.cwd()

# Levels at which the hold and share runs set a capacitor, spanning every node of the path
LEVELS = tuple(round(0.72 + 0.055 * index, 3) for index in range(11))

# Pixel photocurrent for a pixel step in the chain run: 1.4786 pA a mV over the 14 us interval
PA_PER_MV = 1.4786

MIM_1PF = "sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1"
CAPACITORS = ("cb", "cr", "cs")


# DECKS

def header(title):
    return [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
            f".include {ROOT}/benches/common/levels.sp"]


def transfer_deck():
    """Follower DC transfers with their channel loads."""
    lines = header("model transfers: pixel and transfer followers")
    lines += [
        "xbias ibias nbias pbias ncas pcas vcmfb vdd 0 bias",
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


def share_deck():
    """Holds and xin shares of Cb, Cr and Cs, one level at a time on the same devices."""
    lines = header("model shares: hold capacitors and xin")
    lines += [
        "xbias ibias nbias pbias ncas pcas vcmfb vdd 0 bias",
        "vlevel level 0 1.0",
        "",
        "* PHASES",
        "* The write switches open at 150 ns. Each capacitor is then read in turn, 50 ns after pre opens,",
        "* as rd_b follows pre in the line.",
        "vq_write q_write 0 pwl(0 {vdd} 150n {vdd} 151n 0)",
        "vq_pre q_pre 0 pwl(0 {vdd} 200n {vdd} 201n 0 1000n 0 1001n {vdd} 1200n {vdd} 1201n 0 2000n 0 2001n {vdd}"
        " 2200n {vdd} 2201n 0)",
        "vq_read_b q_read_b 0 pwl(0 0 250n 0 251n {vdd} 950n {vdd} 951n 0)",
        "vq_read_r q_read_r 0 pwl(0 0 1250n 0 1251n {vdd} 1950n {vdd} 1951n 0)",
        "vq_read_s q_read_s 0 pwl(0 0 2250n 0 2251n {vdd} 2950n {vdd} 2951n 0)",
    ]
    for phase in ("write", "pre", "read_b", "read_r", "read_s"):
        lines.append(f"r_{phase} q_{phase} {phase} 200")
    # Each switch has its own driver, as in the channel, because the edge sets the injected charge
    for phase in ("pre", "read_b", "read_r", "read_s"):
        lines.append(f"xd{phase} {phase} {phase}_en {phase}_enb vdd 0 phase_driver")
    for capacitor in CAPACITORS:
        lines.append(f"xdwrite_{capacitor} write write_{capacitor}_en write_{capacitor}_enb vdd 0 phase_driver")
    lines += [
        "",
        "* CB, CR AND CS AROUND XIN, AS IN THE CHANNEL",
        "xswb level cb write_cb_en write_cb_enb vdd 0 tgate_hold",
        "xswr level cr write_cr_en write_cr_enb vdd 0 tgate_hold",
        "xsws level cs write_cs_en write_cs_enb vdd 0 tgate_hold",
        f"xcb cb 0 {MIM_1PF}",
        f"xcr cr 0 {MIM_1PF}",
        f"xcs cs 0 {MIM_1PF}",
        "xspre vrst xin pre_en pre_enb vdd 0 tgate_min",
        "xsrdb cb xin read_b_en read_b_enb vdd 0 tgate_min",
        "xsrdr cr xin read_r_en read_r_enb vdd 0 tgate_min",
        "xsrds cs xin read_s_en read_s_enb vdd 0 tgate_min",
        "cwxin xin 0 1.5f",
        "xf2 xin f2out nbias vdd 0 transfer_follower",
        "cwf2 f2out 0 10f",
        "xsload f2out load vdd 0 vdd 0 tgate_hold",
        f"xcload load 0 {MIM_1PF}",
        "",
        ".control",
        "set num_threads=1",
        "* Offsets between the paths are microvolts, below what echo prints",
        "set numdgt=10",
        f"foreach level {' '.join(str(level) for level in LEVELS)}",
        "  alter vlevel dc = $level",
        "  tran 1n 3u 0 2n",
    ]
    for capacitor, start in (("cb", 0), ("cr", 1000), ("cs", 2000)):
        lines += [
            f"  meas tran held find v({capacitor}) at={start + 240}n",
            f"  meas tran shared find v(xin) at={start + 940}n",
            f"  let held_{capacitor}_v = held",
            f"  let xin_{capacitor}_v = shared",
            f"  print held_{capacitor}_v xin_{capacitor}_v",
        ]
    lines += ["end", ".endc", ".end", ""]
    return "\n".join(lines)


def deck_from_bench(title, bench):
    """A plain bench deck of the project, with the header and netlist that this corner's run was given."""
    body = (ROOT / "benches" / bench).read_text().splitlines()[1:]
    return "\n".join([title, f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}", *body, ""])


def chain_deck(steps_mv):
    """The whole channel at gain 8: line 1 settles, lines 2 and 3 take the two steps, line 4 converts line 3."""
    first, second = (step * PA_PER_MV for step in steps_mv)
    dark = 0.2 * PA_PER_MV
    lines = header("model chain: whole channel, two pixel steps at gain 8")
    lines += [
        f".include {ROOT}/spice/carmine_channel.spice",
        f".include {ROOT}/benches/common/phases.sp",
        f"ipd pix 0 pwl(0 {dark:.4f}p 20.2u {dark:.4f}p 20.3u {first:.4f}p 40.2u {first:.4f}p "
        f"40.3u {second:.4f}p)",
        "xcpd pix 0 sky130_fd_pr__cap_mim_m3_1 W=2.9 L=2.9 MF=1 m=1",
        "vq_gain gain 0 {vdd}",
        "xdut vdd 0 ibias vrst pix refp refn vcm rst samp pre rd_b wr_r wr_s rd_r rd_s rd ph1e ph1 ph2",
        "+ gain gain gain gain outp outn carmine_channel",
        f".include {ROOT}/benches/common/mux_load.sp",
        ".control",
        "set num_threads=1",
        "save v(outp) v(outn) v(pix) v(samp)",
        "tran 5n 73.95u 0 20n",
        "let vout_diff = v(outp) - v(outn)",
    ]
    for line, label in ((2, "first"), (3, "second")):
        lines += [
            f"meas tran pix_reset_{label} find v(pix) when v(samp)=0.9 fall={2 * line - 1}",
            f"meas tran pix_signal_{label} find v(pix) when v(samp)=0.9 fall={2 * line}",
            f"meas tran out_{label} find vout_diff at={line * 20 + 13.9}u",
            f"let step_{label} = pix_reset_{label} - pix_signal_{label}",
            f"echo \"pixel_step_v = $&step_{label}\"",
            f"echo \"output_v = $&out_{label}\"",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


timings = {}


def simulate(name, text, wanted):
    started = time.monotonic()
    # Decks of the project find their common parts through $ROOT
    log = ngspice.run(os.environ["SIGNOFF_DIR"], name, text, env={**os.environ, "ROOT": str(ROOT)})
    timings[name] = time.monotonic() - started
    return figures.read_figures(log, wanted)


def read_transfers(path):
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 4 or table.shape[0] < 50:
        raise ValueError(f"{path}: expected four columns of the DC sweep, got shape {table.shape}")
    if not np.allclose(table[:, 0], table[:, 2]):
        raise ValueError(f"{path}: the two transfers have different sweeps")
    return model.Transfer(table[:, 0], table[:, 1]), model.Transfer(table[:, 0], table[:, 3])


# MAIN

def compose(chain, folder):
    """Print the model's terms, gain errors, offsets and linearity, and keep the curves for records."""
    lines = [f"loss_{name}_pct = {(1 - value) * 100:.4f}" for name, value in chain.terms(8).items()]
    lines += [f"gain_error_g{gain}_pct = {chain.gain_error_pct(gain):.4f}" for gain in model.GAINS]
    lines += [f"offset_g{gain}_mv = {chain.offset(gain) * 1000:.4f}" for gain in model.GAINS]
    rows = ["gain,pixel_step_v,deviation_pct"]
    for gain in model.GAINS:
        steps, deviation = chain.linearity(gain)
        lines.append(f"inl_g{gain}_pct = {np.max(np.abs(deviation)):.4f}")
        rows += [f"{gain},{step:.6f},{value:.6f}" for step, value in zip(steps, deviation)]
    print("\n".join(lines))
    (folder / "linearity.csv").write_text("\n".join(rows) + "\n")
    return True


def main(blocks_only):
    started = time.monotonic()
    folder = Path(os.environ["SIGNOFF_DIR"])

    # The transistor chain is the longest run, so it goes on beside the block runs
    chain_run = None
    if not blocks_only:
        steps_mv = [fraction * model.FULL_SCALE[8] * 1000 for fraction in model.STEP_FRACTIONS]
        chain_run = ngspice.Run(folder, "chain", chain_deck(steps_mv), env={**os.environ, "ROOT": str(ROOT)})
    try:
        chain, composed = blocks(folder, started)
        if chain_run is None:
            return
        transistors = figures.read_figures(chain_run.finish(), ["pixel_step_v", "output_v"])
    finally:
        if chain_run is not None:
            chain_run.stop()
    timings["chain"] = time.monotonic() - started

    pixel_steps, outputs = transistors["pixel_step_v"], transistors["output_v"]
    if len(pixel_steps) != 2 or len(outputs) != 2:
        raise ValueError("chain: two steps and two outputs expected")
    chain_error = ((outputs[1] - outputs[0]) / (pixel_steps[1] - pixel_steps[0]) / 8 - 1) * 100

    for name, seconds in timings.items():
        print(f"* {name} run {seconds:.0f} s")
    print(f"chain_error_g8_pct = {chain_error:.4f}")
    if composed:
        print(f"gain_g8_delta_pp = {chain.gain_error_pct(8) - chain_error:.4f}")


def blocks(folder, started):
    """Block runs, the model composed from them, and its figures; the chain and whether it composed."""
    simulate("transfer", transfer_deck(), ["transfer_done"])
    f1, f2 = read_transfers(folder / "transfer.txt")
    names = [f"{kind}_{capacitor}_v" for capacitor in CAPACITORS for kind in ("held", "xin")]
    shares_run = simulate("share", share_deck(), names)
    if any(len(shares_run[name]) != len(LEVELS) for name in names):
        raise ValueError("share: a hold or share level is missing")
    holds = {capacitor: model.Transfer(LEVELS, shares_run[f"held_{capacitor}_v"]) for capacitor in CAPACITORS}
    shares = {capacitor: model.Transfer(shares_run[f"held_{capacitor}_v"], shares_run[f"xin_{capacitor}_v"])
              for capacitor in CAPACITORS}

    stage_run = simulate("stage", deck_from_bench("model stage: CDS core driven by the transfer follower",
                                                  "gain_cds.sp"),
                         [f"error_g{gain}_pct" for gain in model.GAINS] + ["cu_over_cf"])
    cu_over_cf = stage_run["cu_over_cf"][0]
    stage = {gain: gain * cu_over_cf * (1 + stage_run[f"error_g{gain}_pct"][0] / 100) for gain in model.GAINS}

    ota_run = simulate("ota", deck_from_bench("model OTA: open-loop gain", "ota.sp"), ["a0_ota_db"])
    ota_gain = 10 ** (ota_run["a0_ota_db"][0] / 20)

    chain = model.Chain(f1=f1, f2=f2, stage=stage,
                        **{f"hold_{capacitor}": holds[capacitor] for capacitor in CAPACITORS},
                        **{f"share_{capacitor}": shares[capacitor] for capacitor in CAPACITORS})

    print(f"* block runs at this corner, {time.monotonic() - started:.0f} s")
    low, high = model.signal_levels(8)
    print(f"f1_gain_error_pct = {(f1.secant(low, high) - 1) * 100:.4f}")
    print(f"f2_gain_error_pct = {(f2.secant(low, high) - 1) * 100:.4f}")
    print(f"cu_over_cf = {cu_over_cf:.5f}")
    print(f"ota_a0_db = {ota_run['a0_ota_db'][0]:.2f}")
    print(f"stage_ratio_loop_g8 = {model.stage_gain(8, cu_over_cf, ota_gain):.5f}")

    # A block far off its design (a planted fault) can carry a level outside the range its run measured.
    # The model then predicts nothing, and the gain rows read as not measured.
    try:
        composed = compose(chain, folder)
    except model.OutOfRange as error:
        print(f"* the model cannot compose the chain: {error}")
        composed = False
    return chain, composed


if __name__ == "__main__":
    try:
        main(blocks_only="--blocks" in sys.argv[1:])
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
