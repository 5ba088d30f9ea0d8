"""Writes benches/sst_pad.sp, the plain ngspice deck of sst_out's pad-node capacitance."""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import write_deck

L = []
A = L.append
A("""sst_pad: pad-node capacitance of sst_out, each side, with the calibrated count of legs on
.include spice/sst_out.sp

VDD vdd 0 {vdd}
VHI ghi 0 {vdd}
VLO glo 0 0""")
for i in range(16):
    A(f"Rpgp{i} pgp{i}_s pg_p{i} 200")
    A(f"Vpgp{i} pgp{i}_s 0 {{{i} < legs ? 0 : vdd}}")
    A(f"Rngp{i} glo ng_p{i} 200")
for i in range(16):
    A(f"Rpgn{i} ghi pg_n{i} 200")
    A(f"Rngn{i} ngn{i}_s ng_n{i} 200")
    A(f"Vngn{i} ngn{i}_s 0 {{{i} < legs ? vdd : 0}}")
pins = " ".join([f"pg_p{i}" for i in range(16)] + [f"ng_p{i}" for i in range(16)]
                + [f"pg_n{i}" for i in range(16)] + [f"ng_n{i}" for i in range(16)])
A(f"Xdut {pins} padp padn vdd 0 sst_out")


def tri(level):
    lo, hi = f"{{{level}*vdd-0.03}}", f"{{{level}*vdd+0.03}}"
    return (f"PWL(0p {lo} 300p {lo} 633.33p {hi} 966.67p {lo} 1300p {hi} 1633.33p {lo})")


A(f"VTP padp 0 {tri(0.75)}")
A(f"VTN padn 0 {tri(0.25)}")
A("""
.options klu
.tran 0.5p 1.7n 0 0.5p

* pad-node capacitance, second triangle
* i(V) runs from the pin into the source, so the block's own current is -i(V)
.meas tran ip_rise find i(VTP) at=1133.33p
.meas tran ip_fall find i(VTP) at=1466.67p
.meas tran in_rise find i(VTN) at=1133.33p
.meas tran in_fall find i(VTN) at=1466.67p
.meas tran pad_cap_p_ff param='(ip_fall - ip_rise)/(2*1.8e8)*1e15'
.meas tran pad_cap_n_ff param='(in_fall - in_rise)/(2*1.8e8)*1e15'
.meas tran pad_cap_ff param='max(pad_cap_p_ff, pad_cap_n_ff)'
.meas tran pad_legs_on param='legs'
.end""")
write_deck(L, "gen_sst_pad.py", "sst_pad.sp")
