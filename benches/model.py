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
LEVELS = (0.72, 0.8, 0.88, 0.96, 1.04, 1.12, 1.2, 1.28)

# Pixel photocurrent for a pixel step in the chain run: 1.4786 pA a mV over the 14 us interval
PA_PER_MV = 1.4786

MIM_1PF = "sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1"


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
    """Holds and xin shares from a set of capacitor levels."""
    lines = header("model shares: hold capacitors and xin")
    lines += [
        "xbias ibias nbias pbias ncas pcas vcmfb vdd 0 bias",
        "",
        "* PHASES",
        "* The write switch opens at 150 ns, pre at 200 ns, and the read switch closes 50 ns later,",
        "* as pre and rd_b do in the line.",
        "vq_write q_write 0 pwl(0 {vdd} 150n {vdd} 151n 0)",
        "r_write q_write write 200",
        "vq_pre q_pre 0 pwl(0 {vdd} 200n {vdd} 201n 0)",
        "r_pre q_pre pre 200",
        "vq_read q_read 0 pwl(0 0 250n 0 251n {vdd})",
        "r_read q_read read 200",
        "",
        "* HOLD CAPACITOR WITH ITS WRITE AND READ SWITCHES, XIN WITH THE TRANSFER FOLLOWER",
        "* Cb, Cr and Cs sit alike between one tgate_hold and one tgate_min, so one copy stands for each.",
        ".subckt model_node level write pre read vrst nbias vdd vss",
        "xdwrite write write_en write_enb vdd vss phase_driver",
        "xdpre pre pre_en pre_enb vdd vss phase_driver",
        "xdread read read_en read_enb vdd vss phase_driver",
        "xswrite level cap write_en write_enb vdd vss tgate_hold",
        f"xcap cap vss {MIM_1PF}",
        "xspre vrst xin pre_en pre_enb vdd vss tgate_min",
        "xsread cap xin read_en read_enb vdd vss tgate_min",
        "xsoff1 vrst xin vss vdd vdd vss tgate_min",
        "xsoff2 vrst xin vss vdd vdd vss tgate_min",
        "cwxin xin vss 1.5f",
        "xf2 xin f2out nbias vdd vss transfer_follower",
        "cwf2 f2out vss 10f",
        "xsload f2out load vdd vss vdd vss tgate_hold",
        f"xcload load vss {MIM_1PF}",
        ".ends",
    ]
    for index, level in enumerate(LEVELS):
        lines.append(f"vlevel{index} level{index} 0 {level}")
        lines.append(f"xnode{index} level{index} write pre read vrst nbias vdd 0 model_node")

    control = [".control", "set num_threads=1", "tran 1n 1u 0 2n"]
    for index in range(len(LEVELS)):
        control += [
            f"meas tran held{index} find v(xnode{index}.cap) at=240n",
            f"meas tran xin{index} find v(xnode{index}.xin) at=990n",
            f"echo \"held_v = $&held{index}\"",
            f"echo \"xin_v = $&xin{index}\"",
        ]
    control += [".endc", ".end", ""]
    return "\n".join(lines + control)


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

def main(blocks_only):
    started = time.monotonic()
    folder = Path(os.environ["SIGNOFF_DIR"])

    simulate("transfer", transfer_deck(), ["transfer_done"])
    f1, f2 = read_transfers(folder / "transfer.txt")
    blocks = simulate("share", share_deck(), ["held_v", "xin_v"])
    if len(blocks["held_v"]) != len(LEVELS) or len(blocks["xin_v"]) != len(LEVELS):
        raise ValueError("blocks: a hold or share level is missing")
    hold = model.Transfer(LEVELS, blocks["held_v"])
    share = model.Transfer(blocks["held_v"], blocks["xin_v"])

    stage_run = simulate("stage", deck_from_bench("model stage: CDS core driven by the transfer follower",
                                                  "gain_cds.sp"),
                         [f"error_g{gain}_pct" for gain in model.GAINS] + ["cu_over_cf"])
    cu_over_cf = stage_run["cu_over_cf"][0]
    stage = {gain: gain * cu_over_cf * (1 + stage_run[f"error_g{gain}_pct"][0] / 100) for gain in model.GAINS}

    ota_run = simulate("ota", deck_from_bench("model OTA: open-loop gain", "ota.sp"), ["a0_ota_db"])
    ota_gain = 10 ** (ota_run["a0_ota_db"][0] / 20)

    chain = model.Chain(f1=f1, f2=f2, hold=hold, share=share, stage=stage)

    print(f"* block runs at this corner, {time.monotonic() - started:.0f} s")
    for name, value in chain.terms(8).items():
        print(f"loss_{name}_pct = {(1 - value) * 100:.4f}")
    print(f"cu_over_cf = {cu_over_cf:.5f}")
    print(f"ota_a0_db = {ota_run['a0_ota_db'][0]:.2f}")
    print(f"stage_ratio_loop_g8 = {model.stage_gain(8, cu_over_cf, ota_gain):.5f}")
    for gain in model.GAINS:
        print(f"gain_error_g{gain}_pct = {chain.gain_error_pct(gain):.4f}")

    # Linearity over each setting's full scale, with the curves kept in the run's folder for records
    rows = ["gain,pixel_step_v,deviation_pct"]
    for gain in model.GAINS:
        steps, deviation = chain.linearity(gain)
        print(f"inl_g{gain}_pct = {np.max(np.abs(deviation)):.4f}")
        rows += [f"{gain},{step:.6f},{value:.6f}" for step, value in zip(steps, deviation)]
    (folder / "linearity.csv").write_text("\n".join(rows) + "\n")
    if blocks_only:
        return

    steps_mv = [fraction * model.FULL_SCALE[8] * 1000 for fraction in model.STEP_FRACTIONS]
    transistors = simulate("chain", chain_deck(steps_mv), ["pixel_step_v", "output_v"])
    pixel_steps, outputs = transistors["pixel_step_v"], transistors["output_v"]
    if len(pixel_steps) != 2 or len(outputs) != 2:
        raise ValueError("chain: two steps and two outputs expected")
    chain_error = ((outputs[1] - outputs[0]) / (pixel_steps[1] - pixel_steps[0]) / 8 - 1) * 100

    for name, seconds in timings.items():
        print(f"* {name} run {seconds:.0f} s")
    print(f"chain_error_g8_pct = {chain_error:.4f}")
    print(f"gain_g8_delta_pp = {chain.gain_error_pct(8) - chain_error:.4f}")


if __name__ == "__main__":
    try:
        main(blocks_only="--blocks" in sys.argv[1:])
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
