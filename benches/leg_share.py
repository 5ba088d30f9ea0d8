import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import runner  # noqa: E402

# (nmos fingers, nmos finger um, pmos fingers, pmos finger um, rppd length um); rppd 2.8 um wide.
# s86 is the leg before the rebalance; the others keep 14 nmos fingers (one contact a strip) and
# match pull-up and pull-down at 548 ohm at tt, the operating point. "block" is leg 0 of the
# simulated sst_out itself
LEGS = {
    "s86": (12, 0.80, 12, 2.20, 4.84),
    "s74": (14, 0.40, 12, 1.17, 4.10),
    "s75": (14, 0.42, 12, 1.24, 4.18),
    "s76": (14, 0.44, 12, 1.31, 4.26),
    "s78": (14, 0.46, 12, 1.37, 4.33),
    "s79": (14, 0.48, 12, 1.44, 4.39),
}
PAD_SHARES = (0.25, 0.5, 0.75)
TARGET_OHM = 50.0
FREQUENCY_HZ = 1.5e9


def block_leg():
    """Leg 0 of sst_out's side p as the simulated block has it (drawn and extracted, or its
    schematic), the other 31 legs off. Its pad node carries all 16 legs of the side and the bus,
    so its off capacitance is read over 16."""
    gates = ([" pg"] + [" vdd"] * 15 + [" ng"] + [" vss"] * 15 + [" vdd"] * 16 + [" vss"] * 16)
    return [".subckt leg pad pg ng vdd vss", "Xs" + "".join(gates) + " pad padn vdd vss sst_out",
            "Rn padn vss 1g", ".ends"]


def leg_deck(tag, header, netlist):
    """One leg pulling down and one pulling up with the pad held at each share of vdd, an off leg
    and its two gates driven by AC sources for their capacitance at 1.5 GHz."""
    lines = [f"leg_share {tag}", f".include {header}", f".include {netlist}"]
    if tag == "block":
        lines += block_leg()
    else:
        nf_n, w_n, nf_p, w_p, length = LEGS[tag]
        lines += [".subckt leg pad pg ng vdd vss",
                  f"XMP d pg vdd vdd sg13_lv_pmos w={nf_p * w_p:.4g}u l=0.13u ng={nf_p}",
                  f"XMN d ng vss vss sg13_lv_nmos w={nf_n * w_n:.4g}u l=0.13u ng={nf_n}",
                  f"XR pad d vss rppd w=2.8u l={length}u",
                  ".ends"]
    lines += ["VDD vdd 0 {vdd}"]
    for k, share in enumerate(PAD_SHARES):
        lines += [f"Xd{k} pd{k} vdd vdd vdd 0 leg", f"Vd{k} pd{k} 0 {{{share}*vdd}}",
                  f"Xu{k} pu{k} 0 0 vdd 0 leg", f"Vu{k} pu{k} 0 {{{share}*vdd}}"]
    lines += ["Xo po vdd 0 vdd 0 leg", "Vo po 0 DC {0.5*vdd} AC 1",
              "Xg pgg pgp ngp vdd 0 leg", "Vgp pgp 0 DC {0.5*vdd} AC 1", "Vgn ngp 0 DC {0.5*vdd} AC 1",
              "Vgg pgg 0 {0.5*vdd}",
              ".control", "op"]
    drain = "xs.d_p0" if tag == "block" else "d"
    for k, share in enumerate(PAD_SHARES):
        v = round(100 * share)
        lines += [f"let down_{v} = {share}*v(vdd)/abs(i(vd{k}))",
                  f"let up_{v} = (1-{share})*v(vdd)/abs(i(vu{k}))",
                  f"let rppd_down_{v} = 1 - v(xd{k}.{drain})/({share}*v(vdd))",
                  f"let rppd_up_{v} = 1 - (v(vdd)-v(xu{k}.{drain}))/((1-{share})*v(vdd))",
                  f"print down_{v} up_{v} rppd_down_{v} rppd_up_{v}"]
    w = f"2*3.14159265*{FREQUENCY_HZ:g}"
    lines += [f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
              f"let pad_c = abs(imag(i(vo)))/({w}){' / 16' if tag == 'block' else ''}",
              f"let pg_c = abs(imag(i(vgp)))/({w})",
              f"let ng_c = abs(imag(i(vgn)))/({w})",
              "print pad_c pg_c ng_c", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leg_figures(values):
    """The leg's figures from one deck's printed values: resistances in ohm at each pad share,
    the rppd's share of the operating-point legs (pull-down at VDD/4, pull-up at 3 VDD/4) in %,
    the count that reaches 50 ohm there, the nonlinearity of each direction (its resistance at
    VDD/2 over the operating point's, less one, in %) and the capacitances in fF."""
    out = {}
    for v in (25, 50, 75):
        out[f"down_{v}_ohm"] = values[f"down_{v}"]
        out[f"up_{v}_ohm"] = values[f"up_{v}"]
    out["rppd_down_pct"] = 100 * values["rppd_down_25"]
    out["rppd_up_pct"] = 100 * values["rppd_up_75"]
    out["count_down"] = values["down_25"] / TARGET_OHM
    out["count_up"] = values["up_75"] / TARGET_OHM
    out["down_mid_pct"] = 100 * (values["down_50"] / values["down_25"] - 1)
    out["up_mid_pct"] = 100 * (values["up_50"] / values["up_75"] - 1)
    out["pad_off_ff"] = 1e15 * values["pad_c"]
    out["pg_ff"] = 1e15 * values["pg_c"]
    out["ng_ff"] = 1e15 * values["ng_c"]
    return out


NAMES = ([f"{d}_{v}" for v in (25, 50, 75) for d in ("down", "up", "rppd_down", "rppd_up")]
         + ["pad_c", "pg_c", "ng_c"])


def main():
    header, netlist = runner.env("SIGNOFF_HEADER"), runner.env("SIGNOFF_NETLIST")
    run_dir = os.path.join(runner.env("SIGNOFF_DIR"), "leg_share")
    for tag in ("block",) + tuple(LEGS):
        log = runner.run_ngspice(run_dir, tag, leg_deck(tag, header, netlist))
        for name, value in leg_figures(runner.parse_meas(log, NAMES, tag)).items():
            runner.figure(f"leg_{tag}_{name}", value)
    runner.print_cpu("leg_share")
    return 0


if __name__ == "__main__":
    sys.exit(main())
