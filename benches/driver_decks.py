"""The driver's near-end decks at the counts a run calibrated to: impedance, return loss and
de-emphasis. Each deck function returns the text of a plain ngspice deck; benches/lane.py writes it
into the run's folder behind the corner's models and cells."""

import measure

DRIVER_INCLUDES = [".include spice/predrv.sp", ".include spice/sst_out.sp",
                   ".include spice/tx_driver.sp", ".include benches/channel.sp"]

SUPPLIES = ["vvddp vddp 0 {vdd}", "vvddtx vddtx 0 {vdd}"]


def check_codes(ku, kd, n):
    for name, k in (("ku", ku), ("kd", kd)):
        if not isinstance(k, int) or not 1 <= k <= 16:
            raise ValueError(f"{name} = {k!r} is not a count of 1 to 16 legs")
    if not isinstance(n, int) or not 0 <= n < min(ku, kd):
        raise ValueError(f"n = {n!r} is not a post-slice count below min(ku, kd) = {min(ku, kd)}")


def slice_nodes(ku, kd, n):
    """The 48 slice-control nodes of tx_driver, tied to vddp or ground: en_up[i] = i < ku,
    en_dn[i] = i < kd, sel[i] for min(ku, kd) - n <= i < min(ku, kd)."""
    check_codes(ku, kd, n)
    both = min(ku, kd)
    up = ["vddp" if i < ku else "0" for i in range(16)]
    down = ["vddp" if i < kd else "0" for i in range(16)]
    sel = ["vddp" if both - n <= i < both else "0" for i in range(16)]
    return up, down, sel


def driver_instance(name, data, pads, ku, kd, n):
    up, down, sel = slice_nodes(ku, kd, n)
    return [f"{name} {' '.join(data)}", "+ " + " ".join(up), "+ " + " ".join(down),
            "+ " + " ".join(sel), f"+ {' '.join(pads)} vddp vddtx 0 tx_driver"]


def data_through_mux_resistance(suffix=""):
    return [f"rdm{suffix} sdm dm{suffix} 200     ; mux2's output resistance",
            f"rdmb{suffix} sdmb dmb{suffix} 200",
            f"rdp{suffix} sdp dp{suffix} 200",
            f"rdpb{suffix} sdpb dpb{suffix} 200"]


def zout_deck(ku, kd, prefix=()):
    """Zout = |dV/dI| per side, dI the driver's own branch current through a 0 V source between
    its pad pin and the pad node, for +/-1 mA steps about the operating point into 100 ohm, N = 0.
    prefix: instance lines that must come first (a mismatch sample's other blocks)."""
    lines = [f"driver_zout: impedance per side at Ku {ku}, Kd {kd}, N 0", *DRIVER_INCLUDES,
             ".param ui=333.333p", *prefix, "", "* supplies", *SUPPLIES, "",
             "* data: dm high, then low at 2.5 ns; dp = dm one UI later",
             "vdm sdm 0 pwl(0 {vdd} 2.48n {vdd} 2.52n 0)",
             "vdmb sdmb 0 pwl(0 0 2.48n 0 2.52n {vdd})",
             "vdp sdp 0 pwl(0 {vdd} {2.48n+ui} {vdd} {2.52n+ui} 0)",
             "vdpb sdpb 0 pwl(0 0 {2.48n+ui} 0 {2.52n+ui} {vdd})",
             *data_through_mux_resistance(), "",
             *driver_instance("xdrv", ["dm", "dmb", "dp", "dpb"], ["padp_pin", "padn_pin"],
                              ku, kd, 0),
             "vsense_p padp_pin padp 0", "vsense_n padn_pin padn 0", "",
             "* pads and the 100 ohm receiver",
             "xpad_p padp 0 pad_esd", "xpad_n padn 0 pad_esd", "rload padp padn 100", "",
             "* bench current steps, read 0.45 ns after each",
             "istep_p 0 padp pwl(0 0 0.5n 0 0.55n 1m 1.0n 1m 1.05n -1m 1.5n -1m 1.55n 0",
             "+ 3.5n 0 3.55n 1m 4.0n 1m 4.05n -1m 4.5n -1m 4.55n 0)",
             "istep_n 0 padn pwl(0 0 1.5n 0 1.55n 1m 2.0n 1m 2.05n -1m 2.5n -1m 2.55n 0",
             "+ 4.5n 0 4.55n 1m 5.0n 1m 5.05n -1m 5.5n -1m 5.55n 0)", "",
             ".options klu", ".tran 10p 5.5n", ""]
    readings = [("p_high", "padp", "vsense_p", (0.95, 1.45)),
                ("n_low", "padn", "vsense_n", (1.95, 2.45)),
                ("p_low", "padp", "vsense_p", (3.95, 4.45)),
                ("n_high", "padn", "vsense_n", (4.95, 5.45))]
    for tag, node, sense, (t_plus, t_minus) in readings:
        for step, t in (("plus", t_plus), ("minus", t_minus)):
            lines.append(f".meas tran driver_zout_v_{tag}_{step} find v({node}) at={t}n")
            lines.append(f".meas tran driver_zout_i_{tag}_{step} find i({sense}) at={t}n")
    return "\n".join(lines + [".end"]) + "\n"


# pad levels of the swing deck in steps of vdd / 24: vdd / 4, vdd / 2 and 3 vdd / 4, each read one
# step either side (50 mV at 1.2 V, 1 mA in a 50 ohm side, as the operating point's step)
SWING_STEPS = 24
SWING_LEVELS = {"v25": 6, "v50": 12, "v75": 18}
# the driver of each data state, and the state of each side in it
SWING_DRIVERS = {"hi": {"p": "high", "n": "low"}, "lo": {"p": "low", "n": "high"}}


def zout_swing_deck(ku, kd):
    """Zout per side with its pad held at each level of SWING_LEVELS, driving high and driving
    low, N = 0: one driver with dm high and one with dm low, every pad held by the bench at the
    swept level through a 0 V source from its pad pin, so that the current read is the driver's
    own branch current. driver_swing_v_<side>_<state>_<level>_<plus|minus> and driver_swing_i_...
    are the pad's voltage and that current one step above and below the level."""
    lines = [f"driver_zout_swing: impedance per side over the pad's swing at Ku {ku}, Kd {kd}, N 0",
             *DRIVER_INCLUDES, "", "* supplies", *SUPPLIES, "",
             f"* pad level, in steps of vdd / {SWING_STEPS}", "vlevel level 0 0"]
    for tag, states in SWING_DRIVERS.items():
        d, db = ("{vdd}", "0") if states["p"] == "high" else ("0", "{vdd}")
        lines += ["", f"* dm {'high' if states['p'] == 'high' else 'low'}",
                  f"vdm{tag} sdm{tag} 0 {d}", f"vdmb{tag} sdmb{tag} 0 {db}",
                  f"vdp{tag} sdp{tag} 0 {d}", f"vdpb{tag} sdpb{tag} 0 {db}",
                  f"rdm{tag} sdm{tag} dm{tag} 200     ; mux2's output resistance",
                  f"rdmb{tag} sdmb{tag} dmb{tag} 200", f"rdp{tag} sdp{tag} dp{tag} 200",
                  f"rdpb{tag} sdpb{tag} dpb{tag} 200",
                  *driver_instance(f"xdrv{tag}", [f"dm{tag}", f"dmb{tag}", f"dp{tag}", f"dpb{tag}"],
                                   [f"padp{tag}_pin", f"padn{tag}_pin"], ku, kd, 0)]
        for side in ("p", "n"):
            lines += [f"vsense_{side}{tag} pad{side}{tag}_pin pad{side}{tag} 0",
                      f"ehold_{side}{tag} pad{side}{tag} 0 level 0 {{vdd/{SWING_STEPS}}}"]
    low, high = min(SWING_LEVELS.values()) - 1, max(SWING_LEVELS.values()) + 1
    # reltol 1e-4: at the default 1e-3 a stand-in's sweep points stopped 5.5 uA from their
    # answer, 0.3 % of the 2 mA between a level's two readings
    lines += ["", ".options klu reltol=1e-4", f".dc vlevel {low} {high} 1", ""]
    for tag, states in SWING_DRIVERS.items():
        for side, state in states.items():
            for level, x in SWING_LEVELS.items():
                for step, at in (("plus", x + 1), ("minus", x - 1)):
                    name = f"{side}_{state}_{level}_{step}"
                    lines += [f".meas dc driver_swing_v_{name} find v(pad{side}{tag}) at={at}",
                              f".meas dc driver_swing_i_{name} find i(vsense_{side}{tag}) at={at}"]
    return "\n".join(lines + [".end"]) + "\n"


def zout_swing_figures(meas):
    """{zout_swing_<side>_<state>_<level>_ohm: Zout} from the swing deck's readings, each
    measure.zout_ohm of the readings one step above and below its level, in the order P high,
    P low, N high, N low and the levels in turn. Raises ValueError on a missing or garbled
    reading or a slope of the wrong sign."""
    if not isinstance(meas, dict):
        raise ValueError("meas must be a dict of figure name -> value")
    low = {str(k).lower(): v for k, v in meas.items()}

    def reading(name):
        if name not in low:
            raise ValueError(f"figure {name} is missing")
        return low[name]

    out = {}
    for side, state in (("p", "high"), ("p", "low"), ("n", "high"), ("n", "low")):
        for level in SWING_LEVELS:
            tag = f"{side}_{state}_{level}"
            out[f"zout_swing_{tag}_ohm"] = measure.zout_ohm(
                reading(f"driver_swing_v_{tag}_plus"), reading(f"driver_swing_i_{tag}_plus"),
                reading(f"driver_swing_v_{tag}_minus"), reading(f"driver_swing_i_{tag}_minus"))
    return out


def rl_deck(ku, kd):
    """Differential impedance into the pads at 1.5 GHz through a 100 ohm .ac port, one data
    state held, N = 0: Z = 100 Vd / (1 - Vd), Vd = V(padp) - V(padn) per volt of the port."""
    vd_re = "(driver_rl_vp_re_v-driver_rl_vn_re_v)"
    vd_im = "(driver_rl_vp_im_v-driver_rl_vn_im_v)"
    denominator = f"((1-{vd_re})**2+{vd_im}**2)"
    lines = [f"driver_rl: differential return loss at 1.5 GHz at Ku {ku}, Kd {kd}, N 0",
             *DRIVER_INCLUDES, "", "* supplies", *SUPPLIES, "",
             "* a run of ones held",
             "vdm sdm 0 {vdd}", "vdmb sdmb 0 0", "vdp sdp 0 {vdd}", "vdpb sdpb 0 0",
             *data_through_mux_resistance(), "",
             *driver_instance("xdrv", ["dm", "dmb", "dp", "dpb"], ["padp", "padn"], ku, kd, 0),
             "xpad_p padp 0 pad_esd", "xpad_n padn 0 pad_esd", "",
             "* the 100 ohm differential port",
             "rport padp port_a 100", "vport port_a padn dc 0 ac 1", "",
             ".save v(padp) v(padn)", ".options klu", ".ac lin 3 1.4g 1.6g", "",
             ".meas ac driver_rl_vp_re_v find vr(padp) at=1.5g",
             ".meas ac driver_rl_vp_im_v find vi(padp) at=1.5g",
             ".meas ac driver_rl_vn_re_v find vr(padn) at=1.5g",
             ".meas ac driver_rl_vn_im_v find vi(padn) at=1.5g",
             f".meas ac driver_rl_zre_ohm param='100*({vd_re}-{vd_re}**2-{vd_im}**2)/{denominator}'",
             f".meas ac driver_rl_zim_ohm param='100*{vd_im}/{denominator}'", ".end"]
    return "\n".join(lines) + "\n"


def deemph_deck(ku, kd, n_list):
    """One driver for each N of n_list, all fed five zeros, five ones, five zeros (dp = dm one UI
    later) into 100 ohm with the pads. Each level is read where a delayed copy of the pad's own
    differential voltage crosses zero (a 100 Mohm lossless line across the pads, a probe of the
    bench), so the driver's delay at any corner moves neither reading:
    driver_deemph_vt_n<N> half a UI after the rising crossing, driver_deemph_vs_n<N> 4.5 UI
    after it (the last one of the run)."""
    if not n_list or len(set(n_list)) != len(n_list):
        raise ValueError(f"n_list {n_list!r} must list distinct settings")
    lines = [f"driver_deemph: near-end de-emphasis at Ku {ku}, Kd {kd}, N {min(n_list)} to "
             f"{max(n_list)}", *DRIVER_INCLUDES, ".param ui=333.333p", "", "* supplies",
             *SUPPLIES, "",
             "* five zeros, five ones, five zeros; dp one UI later",
             "vdm sdm 0 pwl(0 0 {5*ui-20p} 0 {5*ui+20p} {vdd} {10*ui-20p} {vdd} {10*ui+20p} 0)",
             "vdmb sdmb 0 pwl(0 {vdd} {5*ui-20p} {vdd} {5*ui+20p} 0 {10*ui-20p} 0 {10*ui+20p} {vdd})",
             "vdp sdp 0 pwl(0 0 {6*ui-20p} 0 {6*ui+20p} {vdd} {11*ui-20p} {vdd} {11*ui+20p} 0)",
             "vdpb sdpb 0 pwl(0 {vdd} {6*ui-20p} {vdd} {6*ui+20p} 0 {11*ui-20p} 0 {11*ui+20p} {vdd})"]
    meas = []
    for n in n_list:
        check_codes(ku, kd, n)
        lines += ["", f"* n = {n}", *data_through_mux_resistance(n),
                  *driver_instance(f"xdrv{n}", [f"dm{n}", f"dmb{n}", f"dp{n}", f"dpb{n}"],
                                   [f"padp{n}", f"padn{n}"], ku, kd, n),
                  f"xpad_p{n} padp{n} 0 pad_esd", f"xpad_n{n} padn{n} 0 pad_esd",
                  f"rload{n} padp{n} padn{n} 100",
                  f"tcentre{n} padp{n} padn{n} centre{n} 0 z0=100meg td={{ui/2}} rel=10",
                  f"rcentre{n} centre{n} 0 100meg",
                  f"tlast{n} padp{n} padn{n} last{n} 0 z0=100meg td={{4.5*ui}} rel=10",
                  f"rlast{n} last{n} 0 100meg"]
        meas += [f".meas tran driver_deemph_vt_n{n} find par('v(padp{n})-v(padn{n})') "
                 f"when v(centre{n})=0 rise=1",
                 f".meas tran driver_deemph_vs_n{n} find par('v(padp{n})-v(padn{n})') "
                 f"when v(last{n})=0 rise=1"]
    # rel=10 relaxes the probe lines' breakpoints, which otherwise double the run time
    lines += ["", ".options klu", ".tran 10p {12*ui}", "", *meas, ".end"]
    return "\n".join(lines) + "\n"
