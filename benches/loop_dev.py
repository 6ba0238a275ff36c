#!/usr/bin/env python3
# ============================================================================
# loop_dev.py  Development loop, behavioural blocks swapped one by one
# ============================================================================
"""Writes and runs the development loop at one corner.

Every block not named in --transistor is a BEHAVIOURAL stand-in. The stand-ins
serve this development deck only; the signed-off loop is in corner.py.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import corner  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

BLOCKS = ("lpf", "div", "pfd", "cp", "ring", "quad", "bbpd")
KRING, FLDO, VLOCK, FNOM = 3.0, 75e6, 1.15, 960e6


def deck(use, vdd, band, icp, dcc, dly, step, stop, options="", maxstep=10e-12):
    lines = [
        f"Vdd vdd 0 {vdd:g}",
        f"Ven enable 0 {vdd:g}",
        "Xbias enable ib_cp ib_ldor ib_ldoq ib_dly ib_dcc vref_q vdd 0 bias",
        corner.code_sources({**corner.bits("band", band, 3), **corner.bits("icp", icp, 4),
                             "n0": 0, "n1": 1, "rstb": 1, "preset": 0}, vdd),
    ]
    loads = {"ib_cp", "ib_ldor", "ib_ldoq", "ib_dly", "ib_dcc"}

    # ---- reference
    if "quad" in use:
        lines += [
            "Vxtal xtal 0 sin(0 0.4 40e6 0 0 0)", "Rxtal xtal xin 200", "Cxtal xin 0 2p",
            f"Vqrstb qrstb 0 pwl(0 0 10n 0 10.1n {vdd:g})",
            corner.code_sources({**corner.bits("dcc", dcc, 7), **corner.bits("dly", dly, 10)}, vdd),
            "Xquad xin enable qrstb dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6",
            "+ dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 dly8 dly9",
            "+ vref_q ib_ldoq ib_dly ib_dcc ref clk40 vdd 0 quad",
            ".include levels/quad.sp",
        ]
        loads -= {"ib_ldoq", "ib_dly", "ib_dcc"}
    else:
        lines += ["* BEHAVIOURAL reference, 160 MHz pulses",
                  f"Vref ref 0 pulse(0 {vdd:g} 6.25n 50p 50p 1.5n 6.25n)", "Vclk clk40 0 0"]

    # ---- phase detector
    if "pfd" in use:
        lines.append("Xpfd ref fb up upb dn dnb vdd 0 pfd")
    else:
        lines += [
            "* BEHAVIOURAL PFD, two flops with a delayed reset",
            "Aref [ref fb] [refd fbd] bridge_in",
            f".model bridge_in adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p)",
            "Aup one refd zero rst up_d upb_d flop", "Adn one fbd zero rst dn_d dnb_d flop",
            "Arst [up_d dn_d] rst gate_and", "Aone one hi", "Azero zero lo",
            ".model flop d_dff(clk_delay=30p set_delay=30p reset_delay=30p ic=0)",
            ".model gate_and d_and(rise_delay=200p fall_delay=30p)",
            ".model hi d_pullup", ".model lo d_pulldown",
            "Aout [up_d upb_d dn_d dnb_d] [up upb dn dnb] bridge_out",
            f".model bridge_out dac_bridge(out_low=0 out_high={vdd:g} t_rise=40p t_fall=40p)",
        ]

    # ---- pump
    if "cp" in use:
        lines.append("Xcp up upb dn dnb icp0 icp1 icp2 icp3 enable preset 0 0 vctrl ib_cp vdd 0 cp")
        loads.discard("ib_cp")
    else:
        lines += ["* BEHAVIOURAL pump", f"Bcp 0 vctrl I = {4e-6 * (icp + 1):g} * ((v(up) > {vdd / 2:g}) - (v(dn) > {vdd / 2:g}))"]

    # ---- filter
    if "lpf" in use:
        lines += ["Xlpf vctrl 0 lpf", f".ic v(xlpf.plate)={VLOCK}"]
    else:
        lines += ["* BEHAVIOURAL filter", "Rz vctrl vz 3.8k", "Cz vz 0 48p", "Cp vctrl 0 0.75p", f".ic v(vz)={VLOCK}"]
    lines.append(f".ic v(vctrl)={VLOCK}")

    # ---- regulator and ring
    if "ring" in use:
        lines += ["Xldo enable vctrl vreg ib_ldor vdd 0 ldo", "Xring band0 band1 band2 osc vreg 0 ring",
                  "Xls osc ck vdd 0 lsring", ".ic v(osc)=0"]
        loads.discard("ib_ldor")
    else:
        lines += [
            "* BEHAVIOURAL regulator and ring: one pole and exponential tuning",
            "Ereg vr 0 vctrl 0 1", "Rreg vr vreg 1k", f"Creg vreg 0 {1 / (6.2831853 * FLDO * 1e3):g}",
            f".ic v(vreg)={VLOCK}",
            f"Bphase 0 dphase I = {FNOM:g} * (exp({KRING:g} * (v(vreg) - {VLOCK:g})) - 1)",
            "Cphase dphase 0 1", f".ic v(dphase)={-step * FNOM:g}",
            f"Bck ck 0 V = {vdd / 2:g} * (1 + tanh(20 * sin(6.2831853 * ({FNOM:g} * time + v(dphase)) - 0.3)))",
        ]

    # ---- divider
    if "div" in use:
        lines.append("Xdiv ck n0 n1 rstb fb fbb vdd 0 div")
    else:
        lines += ["* BEHAVIOURAL divider, from the behavioural ring's phase",
                  f"Bfb fb 0 V = {vdd / 2:g} * (1 + tanh(20 * sin(6.2831853 * ({FNOM:g} * time + v(dphase)) / 6 - 1e-3)))",
                  f"Bfbb fbb 0 V = {vdd:g} - v(fb)"]

    # ---- detector, a load on ref and fb
    if "bbpd" in use:
        lines += ["Xbbpd ref fb fbb clk40 ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 ofs6 s1 s2 s3 s4 c0 c1 c2 c3 strobe vdd 0 bbpd",
                  corner.code_sources(corner.bits("ofs", 64, 7), vdd)]
    else:
        lines += ["Cfb fb 0 15f", "Cfbb fbb 0 10f"]

    lines += [f"XMload_{net} {net} {net} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58" for net in sorted(loads)]
    lines += [f".options method=trap {options}", ".control", f"tran {maxstep:g} {stop:g} 0 {maxstep:g}", "rusage everything",
              "wrdata waves.txt v(ref) v(fb) v(vctrl)", ".endc"]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="development loop with behavioural stand-ins")
    parser.add_argument("--transistor", default="", help="blocks on transistors: " + ",".join(BLOCKS))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, default=0)
    parser.add_argument("--icp", type=int, default=5)
    parser.add_argument("--dcc", type=int, default=64)
    parser.add_argument("--dly", type=int, default=384)
    parser.add_argument("--stop", type=float, default=1.5e-6)
    parser.add_argument("--dir", required=True)
    parser.add_argument("--options", default="", help="more ngspice options")
    parser.add_argument("--maxstep", type=float, default=10e-12)
    args = parser.parse_args()
    use = {name for name in args.transistor.split(",") if name}
    if unknown := use - set(BLOCKS):
        sys.exit(f"unknown blocks: {', '.join(sorted(unknown))}")
    if "ring" in use and "div" not in use:
        sys.exit("the behavioural divider needs the behavioural ring")
    where = spice.corner(args.corner)
    folder = Path(args.dir)
    spice.run(deck(use, where["vdd"], args.band, args.icp, args.dcc, args.dly, 1e-9, args.stop, args.options, args.maxstep), folder, "loop_dev", where)
    time, wave = measure.read_columns(folder / "waves.txt", ["ref", "fb", "vctrl"])
    ref = measure.crossings(time, wave["ref"], where["vdd"] / 2)
    fb = measure.crossings(time, wave["fb"], where["vdd"] / 2)
    pairs = measure.phase_errors(ref, fb)
    tail = pairs[pairs[:, 0] > args.stop - 0.5e-6]
    print(f"initial_phase_error_ps = {pairs[0, 1] * 1e12:.4g}")
    print(f"final_phase_error_ps = {tail[:, 1].mean() * 1e12:.4g}")
    print(f"final_spread_ps = {(tail[:, 1].max() - tail[:, 1].min()) * 1e12:.4g}")
    print(f"vctrl_end_v = {wave['vctrl'][-1]:.4g}")


if __name__ == "__main__":
    main()
