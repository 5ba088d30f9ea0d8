"""Parts shared by the generators of the ser5 and rtm_mux decks: the clock and divider that feed
the serialisers as in the lane, the serialiser pair with its retimer, muxes and pre-driver
loads, the data sources' PWL text, the counting of clock edges, the chains of .meas lines that
pick a worst value, and the writing of a deck."""
import os
import sys

T = 666.667              # ck period, ps
UI = T / 2
S0 = 150.0               # 50 % point of the first source rising edge (source edge 100..200 ps)


def src_edge(k):
    """Source time (ps) of the k-th rising edge of the bench clock."""
    return S0 + k * T


def lane_clock_pwl(level_first):
    """PWL text of one side of the lane's clock: 0.7 V to 1.1 V, 100 ps edges, 50 % points at
    S0 + k UI, starting at the mid-level 0.9 V; level_first is the side's level after S0."""
    hi, lo = ("1.1", "0.7") if level_first else ("0.7", "1.1")
    return ("PWL(0 0.9 150p 0.9 200p %s 433.33p %s 533.33p %s 766.67p %s 866.67p %s r=200p)"
            % (hi, hi, lo, lo, hi))


def lane_clock(tag, node_p, node_n):
    """Source lines of the lane's differential clock into node_p/node_n through 50 ohm."""
    t = tag.lower()
    return ["VCK%sP ck%sp_s 0 %s" % (tag, t, lane_clock_pwl(True)),
            "RCK%sP ck%sp_s %s 50" % (tag, t, node_p),
            "VCK%sN ck%sn_s 0 %s" % (tag, t, lane_clock_pwl(False)),
            "RCK%sN ck%sn_s %s 50" % (tag, t, node_n)]


# ck's crossings are counted from source edge K_COUNT on: before it clkbuf's ac-coupled input is
# still settling, and at ss, 1.14 V, -40 C it drops the clock's first rising edge. a crossing
# lags its source edge by 0 to T at every corner, so the first one after edge K_COUNT answers it
K_COUNT = 2


def rise(k):
    """Rising vdd/2 crossing of a clkbuf output that answers source edge k (k >= K_COUNT)."""
    if k < K_COUNT:
        raise ValueError("ck's crossings are counted from source edge %d, not %d" % (K_COUNT, k))
    return "rise=%d td=%.1fp" % (k - K_COUNT + 1, src_edge(K_COUNT))


def fall(k):
    """Falling vdd/2 crossing half a period after the rising one of edge k (k >= K_COUNT)."""
    if k < K_COUNT:
        raise ValueError("ck's crossings are counted from source edge %d, not %d" % (K_COUNT, k))
    return "fall=%d td=%.1fp" % (k - K_COUNT + 1, src_edge(K_COUNT) + T / 2)


def edge_checks(add, prefix, net, edges):
    """Writes .meas lines that find the rising crossings of net for the source edges given and
    returns the conditions that each lies less than a period after its source edge (the
    crossing counted is the one that answers that edge)."""
    conds = []
    for k in edges:
        name = "%s%d" % (prefix, k)
        add(".meas tran %s when v(%s)='0.5*vdd' %s" % (name, net, rise(k)))
        conds.append("(%s > %.1fp) && (%s < %.1fp)" % (name, src_edge(k), name, src_edge(k) + T))
    return conds


# Supplies, the lane's clock, clkbuf with the lane's spine wire, and div5 released from reset;
# ld carries the lane's wire to both serialisers.
CLOCK_AND_DIVIDER = """.include spice/clkbuf.sp
.include spice/dcc.sp
.include spice/div5.sp
.include spice/ser5.sp
.include spice/rtm.sp
.include spice/mux2.sp
.include spice/predrv.sp

VDD vdd 0 {vdd}
VSS vss 0 0

* clock: the lane's, from the mid-level so clkbuf's ac-coupled input starts biased
""" + "\n".join(lane_clock("", "ckin_p", "ckin_n")) + """
XCLK ckin_p ckin_n trim_p trim_n ck ckb vdd vss clkbuf
XDCC ck ckb vss trim_p trim_n rail vdd vss dcc   ; dcc_en low: the trim at its midpoint, as with the mode off
CWCK ck vss 25f    ; wire: the lane's clock spine estimate
CWCKB ckb vss 25f  ; wire: the lane's clock spine estimate

* divider: rstn rises 2.22-2.32 ns, 116 ps or more from a ck rising edge at every corner (clkbuf
* 286 to 553 ps with its trim stage: ck rises at 1.77 to 2.04 ns and 2.44 to 2.70 ns), so that
* the edge from the source's 2.15 ns takes it, as it did before the trim stage at 2.0-2.1 ns
VRST rst_s 0 PWL(0 0 2.22n 0 2.32n {vdd})
RRST rst_s rstn 50
XDIV ck ckb rstn ck300 ld vdd vss div5
CLCK300 ck300 vss 100f   ; the gearbox's clock tree stand-in (not on the paths measured here)
CWLD ld vss 8f           ; wire: the lane's estimate from the divider to both serialisers
"""

# The serialiser pair (inputs de0..de4, do0..do4), rtm, the main and post mux2, and the 32
# pre-drivers as tx_driver connects them: each group of equal slices is one predrv instance
# with a multiplier (13 main slices, sel low, and 3 post slices, sel high, a side), its outputs
# loaded by one leg's gates times the multiplier.
SERIALISERS_TO_PREDRIVERS = """XSE de0 de1 de2 de3 de4 ld ck ckb e vdd vss ser5
XSO do0 do1 do2 do3 do4 ld ck ckb o vdd vss ser5
CWE e vss 4f   ; wire: the lane's ser5 E to rtm estimate
CWO o vss 4f   ; wire: the lane's ser5 O to rtm estimate
XRTM e o ck ckb em om ep op vdd vss rtm
XMM em om ck ckb dm dmb vdd vss mux2
XMP op ep ck ckb dp dpb vdd vss mux2

* pre-driver loads, connected as tx_driver (13 main + 3 post slices a side, enables high)
VEN en 0 {vdd}
VSL sl0 0 0
VSH sl1 0 {vdd}
XPM dm dmb dp dpb en en sl0 pgpm ngpm vdd vss predrv m=13
XPP dm dmb dp dpb en en sl1 pgpp ngpp vdd vss predrv m=3
XNM dmb dm dpb dp en en sl0 pgnm ngnm vdd vss predrv m=13
XNP dmb dm dpb dp en en sl1 pgnp ngnp vdd vss predrv m=3
CPGPM pgpm vss 520f  ; 13 legs' PMOS gates (40 fF each)
CNGPM ngpm vss 195f  ; 13 legs' NMOS gates (15 fF each)
CPGPP pgpp vss 120f  ; 3 legs' PMOS gates
CNGPP ngpp vss 45f   ; 3 legs' NMOS gates
CPGNM pgnm vss 520f  ; as the P side
CNGNM ngnm vss 195f
CPGNP pgnp vss 120f
CNGNP ngnp vss 45f
CWDM dm vss 52f    ; wire: tx_driver's distribution estimate, 260 um of Metal3
CWDMB dmb vss 52f  ; wire: as dm
CWDP dp vss 52f    ; wire: as dm
CWDPB dpb vss 52f  ; wire: as dm
"""


def word_pwl(vals, change_ps, edge_ps=100.0):
    """PWL text of a data source: vals[0] from time 0, vals[w] from change_ps[w] on (a linear
    edge of edge_ps); no point where the value stays."""
    level = lambda v: "{vdd}" if v else "0"
    pts = ["0 %s" % level(vals[0])]
    cur = vals[0]
    for v, tc in zip(vals[1:], change_ps[1:]):
        if v != cur:
            pts.append("%.1fp %s %.1fp %s" % (tc, level(cur), tc + edge_ps, level(v)))
            cur = v
    return "PWL(" + " ".join(pts) + ")"


def fold(add, prefix, terms, fn):
    """Writes the .meas param chain that takes fn ('max' or 'min') over terms, two at a time
    (ngspice's max and min take two arguments); returns the name of the last value."""
    if fn not in ("max", "min"):
        raise ValueError("fold: fn must be max or min, got %r" % (fn,))
    if not terms:
        raise ValueError("fold: no terms for %s" % prefix)
    cur = terms[0]
    for i, g in enumerate(terms[1:]):
        add(".meas tran %s%d param='%s(%s, %s)'" % (prefix, i, fn, cur, g))
        cur = "%s%d" % (prefix, i)
    return cur


def write_deck(lines, script, deck):
    """Writes benches/<deck> (or <deck> in the folder given as the first argument), with a
    line that names its generator after the deck's first entry."""
    lines.insert(1, "* Generated by benches/gen/%s: edit that script, not this deck." % script)
    out_dir = sys.argv[1] if len(sys.argv) > 1 else \
        os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    path = os.path.join(out_dir, deck)
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return path
