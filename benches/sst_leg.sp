sst_leg: leg resistance, rppd share and pad-node capacitance of sst_out
.include spice/sst_out.sp

VDD vdd 0 {vdd}
VHI ghi 0 {vdd}
VLO glo 0 0

* one leg on a side
Rxl_pgp0 glo xl_pg_p0 200
Rxl_ngp0 glo xl_ng_p0 200
Rxl_pgp1 ghi xl_pg_p1 200
Rxl_ngp1 glo xl_ng_p1 200
Rxl_pgp2 ghi xl_pg_p2 200
Rxl_ngp2 glo xl_ng_p2 200
Rxl_pgp3 ghi xl_pg_p3 200
Rxl_ngp3 glo xl_ng_p3 200
Rxl_pgp4 ghi xl_pg_p4 200
Rxl_ngp4 glo xl_ng_p4 200
Rxl_pgp5 ghi xl_pg_p5 200
Rxl_ngp5 glo xl_ng_p5 200
Rxl_pgp6 ghi xl_pg_p6 200
Rxl_ngp6 glo xl_ng_p6 200
Rxl_pgp7 ghi xl_pg_p7 200
Rxl_ngp7 glo xl_ng_p7 200
Rxl_pgp8 ghi xl_pg_p8 200
Rxl_ngp8 glo xl_ng_p8 200
Rxl_pgp9 ghi xl_pg_p9 200
Rxl_ngp9 glo xl_ng_p9 200
Rxl_pgp10 ghi xl_pg_p10 200
Rxl_ngp10 glo xl_ng_p10 200
Rxl_pgp11 ghi xl_pg_p11 200
Rxl_ngp11 glo xl_ng_p11 200
Rxl_pgp12 ghi xl_pg_p12 200
Rxl_ngp12 glo xl_ng_p12 200
Rxl_pgp13 ghi xl_pg_p13 200
Rxl_ngp13 glo xl_ng_p13 200
Rxl_pgp14 ghi xl_pg_p14 200
Rxl_ngp14 glo xl_ng_p14 200
Rxl_pgp15 ghi xl_pg_p15 200
Rxl_ngp15 glo xl_ng_p15 200
Rxl_pgn0 ghi xl_pg_n0 200
Rxl_ngn0 ghi xl_ng_n0 200
Rxl_pgn1 ghi xl_pg_n1 200
Rxl_ngn1 glo xl_ng_n1 200
Rxl_pgn2 ghi xl_pg_n2 200
Rxl_ngn2 glo xl_ng_n2 200
Rxl_pgn3 ghi xl_pg_n3 200
Rxl_ngn3 glo xl_ng_n3 200
Rxl_pgn4 ghi xl_pg_n4 200
Rxl_ngn4 glo xl_ng_n4 200
Rxl_pgn5 ghi xl_pg_n5 200
Rxl_ngn5 glo xl_ng_n5 200
Rxl_pgn6 ghi xl_pg_n6 200
Rxl_ngn6 glo xl_ng_n6 200
Rxl_pgn7 ghi xl_pg_n7 200
Rxl_ngn7 glo xl_ng_n7 200
Rxl_pgn8 ghi xl_pg_n8 200
Rxl_ngn8 glo xl_ng_n8 200
Rxl_pgn9 ghi xl_pg_n9 200
Rxl_ngn9 glo xl_ng_n9 200
Rxl_pgn10 ghi xl_pg_n10 200
Rxl_ngn10 glo xl_ng_n10 200
Rxl_pgn11 ghi xl_pg_n11 200
Rxl_ngn11 glo xl_ng_n11 200
Rxl_pgn12 ghi xl_pg_n12 200
Rxl_ngn12 glo xl_ng_n12 200
Rxl_pgn13 ghi xl_pg_n13 200
Rxl_ngn13 glo xl_ng_n13 200
Rxl_pgn14 ghi xl_pg_n14 200
Rxl_ngn14 glo xl_ng_n14 200
Rxl_pgn15 ghi xl_pg_n15 200
Rxl_ngn15 glo xl_ng_n15 200
Xxl xl_pg_p0 xl_pg_p1 xl_pg_p2 xl_pg_p3 xl_pg_p4 xl_pg_p5 xl_pg_p6 xl_pg_p7 xl_pg_p8 xl_pg_p9 xl_pg_p10 xl_pg_p11 xl_pg_p12 xl_pg_p13 xl_pg_p14 xl_pg_p15
+ xl_ng_p0 xl_ng_p1 xl_ng_p2 xl_ng_p3 xl_ng_p4 xl_ng_p5 xl_ng_p6 xl_ng_p7 xl_ng_p8 xl_ng_p9 xl_ng_p10 xl_ng_p11 xl_ng_p12 xl_ng_p13 xl_ng_p14 xl_ng_p15
+ xl_pg_n0 xl_pg_n1 xl_pg_n2 xl_pg_n3 xl_pg_n4 xl_pg_n5 xl_pg_n6 xl_pg_n7 xl_pg_n8 xl_pg_n9 xl_pg_n10 xl_pg_n11 xl_pg_n12 xl_pg_n13 xl_pg_n14 xl_pg_n15
+ xl_ng_n0 xl_ng_n1 xl_ng_n2 xl_ng_n3 xl_ng_n4 xl_ng_n5 xl_ng_n6 xl_ng_n7 xl_ng_n8 xl_ng_n9 xl_ng_n10 xl_ng_n11 xl_ng_n12 xl_ng_n13 xl_ng_n14 xl_ng_n15
+ xl_pinp xl_pinn vdd 0 sst_out

* leg current and load
VSLP xl_pinp xl_padp 0
VSLN xl_pinn xl_padn 0
RLL xl_padp xl_padn 1100
CLP xl_padp 0 200f
CLN xl_padn 0 200f

* 11 legs on a side
Rxc_pgp0 glo xc_pg_p0 200
Rxc_ngp0 glo xc_ng_p0 200
Rxc_pgp1 glo xc_pg_p1 200
Rxc_ngp1 glo xc_ng_p1 200
Rxc_pgp2 glo xc_pg_p2 200
Rxc_ngp2 glo xc_ng_p2 200
Rxc_pgp3 glo xc_pg_p3 200
Rxc_ngp3 glo xc_ng_p3 200
Rxc_pgp4 glo xc_pg_p4 200
Rxc_ngp4 glo xc_ng_p4 200
Rxc_pgp5 glo xc_pg_p5 200
Rxc_ngp5 glo xc_ng_p5 200
Rxc_pgp6 glo xc_pg_p6 200
Rxc_ngp6 glo xc_ng_p6 200
Rxc_pgp7 glo xc_pg_p7 200
Rxc_ngp7 glo xc_ng_p7 200
Rxc_pgp8 glo xc_pg_p8 200
Rxc_ngp8 glo xc_ng_p8 200
Rxc_pgp9 glo xc_pg_p9 200
Rxc_ngp9 glo xc_ng_p9 200
Rxc_pgp10 glo xc_pg_p10 200
Rxc_ngp10 glo xc_ng_p10 200
Rxc_pgp11 ghi xc_pg_p11 200
Rxc_ngp11 glo xc_ng_p11 200
Rxc_pgp12 ghi xc_pg_p12 200
Rxc_ngp12 glo xc_ng_p12 200
Rxc_pgp13 ghi xc_pg_p13 200
Rxc_ngp13 glo xc_ng_p13 200
Rxc_pgp14 ghi xc_pg_p14 200
Rxc_ngp14 glo xc_ng_p14 200
Rxc_pgp15 ghi xc_pg_p15 200
Rxc_ngp15 glo xc_ng_p15 200
Rxc_pgn0 ghi xc_pg_n0 200
Rxc_ngn0 ghi xc_ng_n0 200
Rxc_pgn1 ghi xc_pg_n1 200
Rxc_ngn1 ghi xc_ng_n1 200
Rxc_pgn2 ghi xc_pg_n2 200
Rxc_ngn2 ghi xc_ng_n2 200
Rxc_pgn3 ghi xc_pg_n3 200
Rxc_ngn3 ghi xc_ng_n3 200
Rxc_pgn4 ghi xc_pg_n4 200
Rxc_ngn4 ghi xc_ng_n4 200
Rxc_pgn5 ghi xc_pg_n5 200
Rxc_ngn5 ghi xc_ng_n5 200
Rxc_pgn6 ghi xc_pg_n6 200
Rxc_ngn6 ghi xc_ng_n6 200
Rxc_pgn7 ghi xc_pg_n7 200
Rxc_ngn7 ghi xc_ng_n7 200
Rxc_pgn8 ghi xc_pg_n8 200
Rxc_ngn8 ghi xc_ng_n8 200
Rxc_pgn9 ghi xc_pg_n9 200
Rxc_ngn9 ghi xc_ng_n9 200
Rxc_pgn10 ghi xc_pg_n10 200
Rxc_ngn10 ghi xc_ng_n10 200
Rxc_pgn11 ghi xc_pg_n11 200
Rxc_ngn11 glo xc_ng_n11 200
Rxc_pgn12 ghi xc_pg_n12 200
Rxc_ngn12 glo xc_ng_n12 200
Rxc_pgn13 ghi xc_pg_n13 200
Rxc_ngn13 glo xc_ng_n13 200
Rxc_pgn14 ghi xc_pg_n14 200
Rxc_ngn14 glo xc_ng_n14 200
Rxc_pgn15 ghi xc_pg_n15 200
Rxc_ngn15 glo xc_ng_n15 200
Xxc xc_pg_p0 xc_pg_p1 xc_pg_p2 xc_pg_p3 xc_pg_p4 xc_pg_p5 xc_pg_p6 xc_pg_p7 xc_pg_p8 xc_pg_p9 xc_pg_p10 xc_pg_p11 xc_pg_p12 xc_pg_p13 xc_pg_p14 xc_pg_p15
+ xc_ng_p0 xc_ng_p1 xc_ng_p2 xc_ng_p3 xc_ng_p4 xc_ng_p5 xc_ng_p6 xc_ng_p7 xc_ng_p8 xc_ng_p9 xc_ng_p10 xc_ng_p11 xc_ng_p12 xc_ng_p13 xc_ng_p14 xc_ng_p15
+ xc_pg_n0 xc_pg_n1 xc_pg_n2 xc_pg_n3 xc_pg_n4 xc_pg_n5 xc_pg_n6 xc_pg_n7 xc_pg_n8 xc_pg_n9 xc_pg_n10 xc_pg_n11 xc_pg_n12 xc_pg_n13 xc_pg_n14 xc_pg_n15
+ xc_ng_n0 xc_ng_n1 xc_ng_n2 xc_ng_n3 xc_ng_n4 xc_ng_n5 xc_ng_n6 xc_ng_n7 xc_ng_n8 xc_ng_n9 xc_ng_n10 xc_ng_n11 xc_ng_n12 xc_ng_n13 xc_ng_n14 xc_ng_n15
+ xc_pinp xc_pinn vdd 0 sst_out

* pin triangles
VTCP xc_pinp 0 PWL(0p {0.75*vdd-0.03} 300p {0.75*vdd-0.03} 633.33p {0.75*vdd+0.03} 966.67p {0.75*vdd-0.03} 1300p {0.75*vdd+0.03} 1633.33p {0.75*vdd-0.03})
VTCN xc_pinn 0 PWL(0p {0.25*vdd-0.03} 300p {0.25*vdd-0.03} 633.33p {0.25*vdd+0.03} 966.67p {0.25*vdd-0.03} 1300p {0.25*vdd+0.03} 1633.33p {0.25*vdd-0.03})

* 9 legs on a side
Rxk_pgp0 glo xk_pg_p0 200
Rxk_ngp0 glo xk_ng_p0 200
Rxk_pgp1 glo xk_pg_p1 200
Rxk_ngp1 glo xk_ng_p1 200
Rxk_pgp2 glo xk_pg_p2 200
Rxk_ngp2 glo xk_ng_p2 200
Rxk_pgp3 glo xk_pg_p3 200
Rxk_ngp3 glo xk_ng_p3 200
Rxk_pgp4 glo xk_pg_p4 200
Rxk_ngp4 glo xk_ng_p4 200
Rxk_pgp5 glo xk_pg_p5 200
Rxk_ngp5 glo xk_ng_p5 200
Rxk_pgp6 glo xk_pg_p6 200
Rxk_ngp6 glo xk_ng_p6 200
Rxk_pgp7 glo xk_pg_p7 200
Rxk_ngp7 glo xk_ng_p7 200
Rxk_pgp8 glo xk_pg_p8 200
Rxk_ngp8 glo xk_ng_p8 200
Rxk_pgp9 ghi xk_pg_p9 200
Rxk_ngp9 glo xk_ng_p9 200
Rxk_pgp10 ghi xk_pg_p10 200
Rxk_ngp10 glo xk_ng_p10 200
Rxk_pgp11 ghi xk_pg_p11 200
Rxk_ngp11 glo xk_ng_p11 200
Rxk_pgp12 ghi xk_pg_p12 200
Rxk_ngp12 glo xk_ng_p12 200
Rxk_pgp13 ghi xk_pg_p13 200
Rxk_ngp13 glo xk_ng_p13 200
Rxk_pgp14 ghi xk_pg_p14 200
Rxk_ngp14 glo xk_ng_p14 200
Rxk_pgp15 ghi xk_pg_p15 200
Rxk_ngp15 glo xk_ng_p15 200
Rxk_pgn0 ghi xk_pg_n0 200
Rxk_ngn0 ghi xk_ng_n0 200
Rxk_pgn1 ghi xk_pg_n1 200
Rxk_ngn1 ghi xk_ng_n1 200
Rxk_pgn2 ghi xk_pg_n2 200
Rxk_ngn2 ghi xk_ng_n2 200
Rxk_pgn3 ghi xk_pg_n3 200
Rxk_ngn3 ghi xk_ng_n3 200
Rxk_pgn4 ghi xk_pg_n4 200
Rxk_ngn4 ghi xk_ng_n4 200
Rxk_pgn5 ghi xk_pg_n5 200
Rxk_ngn5 ghi xk_ng_n5 200
Rxk_pgn6 ghi xk_pg_n6 200
Rxk_ngn6 ghi xk_ng_n6 200
Rxk_pgn7 ghi xk_pg_n7 200
Rxk_ngn7 ghi xk_ng_n7 200
Rxk_pgn8 ghi xk_pg_n8 200
Rxk_ngn8 ghi xk_ng_n8 200
Rxk_pgn9 ghi xk_pg_n9 200
Rxk_ngn9 glo xk_ng_n9 200
Rxk_pgn10 ghi xk_pg_n10 200
Rxk_ngn10 glo xk_ng_n10 200
Rxk_pgn11 ghi xk_pg_n11 200
Rxk_ngn11 glo xk_ng_n11 200
Rxk_pgn12 ghi xk_pg_n12 200
Rxk_ngn12 glo xk_ng_n12 200
Rxk_pgn13 ghi xk_pg_n13 200
Rxk_ngn13 glo xk_ng_n13 200
Rxk_pgn14 ghi xk_pg_n14 200
Rxk_ngn14 glo xk_ng_n14 200
Rxk_pgn15 ghi xk_pg_n15 200
Rxk_ngn15 glo xk_ng_n15 200
Xxk xk_pg_p0 xk_pg_p1 xk_pg_p2 xk_pg_p3 xk_pg_p4 xk_pg_p5 xk_pg_p6 xk_pg_p7 xk_pg_p8 xk_pg_p9 xk_pg_p10 xk_pg_p11 xk_pg_p12 xk_pg_p13 xk_pg_p14 xk_pg_p15
+ xk_ng_p0 xk_ng_p1 xk_ng_p2 xk_ng_p3 xk_ng_p4 xk_ng_p5 xk_ng_p6 xk_ng_p7 xk_ng_p8 xk_ng_p9 xk_ng_p10 xk_ng_p11 xk_ng_p12 xk_ng_p13 xk_ng_p14 xk_ng_p15
+ xk_pg_n0 xk_pg_n1 xk_pg_n2 xk_pg_n3 xk_pg_n4 xk_pg_n5 xk_pg_n6 xk_pg_n7 xk_pg_n8 xk_pg_n9 xk_pg_n10 xk_pg_n11 xk_pg_n12 xk_pg_n13 xk_pg_n14 xk_pg_n15
+ xk_ng_n0 xk_ng_n1 xk_ng_n2 xk_ng_n3 xk_ng_n4 xk_ng_n5 xk_ng_n6 xk_ng_n7 xk_ng_n8 xk_ng_n9 xk_ng_n10 xk_ng_n11 xk_ng_n12 xk_ng_n13 xk_ng_n14 xk_ng_n15
+ xk_pinp xk_pinn vdd 0 sst_out

* pin triangles
VTKP xk_pinp 0 PWL(0p {0.75*vdd-0.03} 300p {0.75*vdd-0.03} 633.33p {0.75*vdd+0.03} 966.67p {0.75*vdd-0.03} 1300p {0.75*vdd+0.03} 1633.33p {0.75*vdd-0.03})
VTKN xk_pinn 0 PWL(0p {0.25*vdd-0.03} 300p {0.25*vdd-0.03} 633.33p {0.25*vdd+0.03} 966.67p {0.25*vdd-0.03} 1300p {0.25*vdd+0.03} 1633.33p {0.25*vdd-0.03})

* all legs off
Rxo_pgp0 ghi xo_pg_p0 200
Rxo_ngp0 glo xo_ng_p0 200
Rxo_pgp1 ghi xo_pg_p1 200
Rxo_ngp1 glo xo_ng_p1 200
Rxo_pgp2 ghi xo_pg_p2 200
Rxo_ngp2 glo xo_ng_p2 200
Rxo_pgp3 ghi xo_pg_p3 200
Rxo_ngp3 glo xo_ng_p3 200
Rxo_pgp4 ghi xo_pg_p4 200
Rxo_ngp4 glo xo_ng_p4 200
Rxo_pgp5 ghi xo_pg_p5 200
Rxo_ngp5 glo xo_ng_p5 200
Rxo_pgp6 ghi xo_pg_p6 200
Rxo_ngp6 glo xo_ng_p6 200
Rxo_pgp7 ghi xo_pg_p7 200
Rxo_ngp7 glo xo_ng_p7 200
Rxo_pgp8 ghi xo_pg_p8 200
Rxo_ngp8 glo xo_ng_p8 200
Rxo_pgp9 ghi xo_pg_p9 200
Rxo_ngp9 glo xo_ng_p9 200
Rxo_pgp10 ghi xo_pg_p10 200
Rxo_ngp10 glo xo_ng_p10 200
Rxo_pgp11 ghi xo_pg_p11 200
Rxo_ngp11 glo xo_ng_p11 200
Rxo_pgp12 ghi xo_pg_p12 200
Rxo_ngp12 glo xo_ng_p12 200
Rxo_pgp13 ghi xo_pg_p13 200
Rxo_ngp13 glo xo_ng_p13 200
Rxo_pgp14 ghi xo_pg_p14 200
Rxo_ngp14 glo xo_ng_p14 200
Rxo_pgp15 ghi xo_pg_p15 200
Rxo_ngp15 glo xo_ng_p15 200
Rxo_pgn0 ghi xo_pg_n0 200
Rxo_ngn0 glo xo_ng_n0 200
Rxo_pgn1 ghi xo_pg_n1 200
Rxo_ngn1 glo xo_ng_n1 200
Rxo_pgn2 ghi xo_pg_n2 200
Rxo_ngn2 glo xo_ng_n2 200
Rxo_pgn3 ghi xo_pg_n3 200
Rxo_ngn3 glo xo_ng_n3 200
Rxo_pgn4 ghi xo_pg_n4 200
Rxo_ngn4 glo xo_ng_n4 200
Rxo_pgn5 ghi xo_pg_n5 200
Rxo_ngn5 glo xo_ng_n5 200
Rxo_pgn6 ghi xo_pg_n6 200
Rxo_ngn6 glo xo_ng_n6 200
Rxo_pgn7 ghi xo_pg_n7 200
Rxo_ngn7 glo xo_ng_n7 200
Rxo_pgn8 ghi xo_pg_n8 200
Rxo_ngn8 glo xo_ng_n8 200
Rxo_pgn9 ghi xo_pg_n9 200
Rxo_ngn9 glo xo_ng_n9 200
Rxo_pgn10 ghi xo_pg_n10 200
Rxo_ngn10 glo xo_ng_n10 200
Rxo_pgn11 ghi xo_pg_n11 200
Rxo_ngn11 glo xo_ng_n11 200
Rxo_pgn12 ghi xo_pg_n12 200
Rxo_ngn12 glo xo_ng_n12 200
Rxo_pgn13 ghi xo_pg_n13 200
Rxo_ngn13 glo xo_ng_n13 200
Rxo_pgn14 ghi xo_pg_n14 200
Rxo_ngn14 glo xo_ng_n14 200
Rxo_pgn15 ghi xo_pg_n15 200
Rxo_ngn15 glo xo_ng_n15 200
Xxo xo_pg_p0 xo_pg_p1 xo_pg_p2 xo_pg_p3 xo_pg_p4 xo_pg_p5 xo_pg_p6 xo_pg_p7 xo_pg_p8 xo_pg_p9 xo_pg_p10 xo_pg_p11 xo_pg_p12 xo_pg_p13 xo_pg_p14 xo_pg_p15
+ xo_ng_p0 xo_ng_p1 xo_ng_p2 xo_ng_p3 xo_ng_p4 xo_ng_p5 xo_ng_p6 xo_ng_p7 xo_ng_p8 xo_ng_p9 xo_ng_p10 xo_ng_p11 xo_ng_p12 xo_ng_p13 xo_ng_p14 xo_ng_p15
+ xo_pg_n0 xo_pg_n1 xo_pg_n2 xo_pg_n3 xo_pg_n4 xo_pg_n5 xo_pg_n6 xo_pg_n7 xo_pg_n8 xo_pg_n9 xo_pg_n10 xo_pg_n11 xo_pg_n12 xo_pg_n13 xo_pg_n14 xo_pg_n15
+ xo_ng_n0 xo_ng_n1 xo_ng_n2 xo_ng_n3 xo_ng_n4 xo_ng_n5 xo_ng_n6 xo_ng_n7 xo_ng_n8 xo_ng_n9 xo_ng_n10 xo_ng_n11 xo_ng_n12 xo_ng_n13 xo_ng_n14 xo_ng_n15
+ xo_pinp xo_pinn vdd 0 sst_out

* pin triangle, both pins
VTOP xo_pinp 0 PWL(0p {0.5*vdd-0.03} 300p {0.5*vdd-0.03} 633.33p {0.5*vdd+0.03} 966.67p {0.5*vdd-0.03} 1300p {0.5*vdd+0.03} 1633.33p {0.5*vdd-0.03})
VTON xo_pinn xo_pinp 0

.options klu
.tran 0.5p 1.7n 0 0.5p

* one leg at the operating point
.meas tran sst_leg_i_up find i(VSLP) at=1.6n
.meas tran sst_leg_i_dn find i(VSLN) at=1.6n
.meas tran sst_leg_vpadp find v(xl_pinp) at=1.6n
.meas tran sst_leg_vpadn find v(xl_pinn) at=1.6n
.meas tran sst_leg_vdp find v(xxl.d_p0) at=1.6n
.meas tran sst_leg_vdn find v(xxl.d_n0) at=1.6n
.meas tran sst_leg_vdd find v(vdd) at=1.6n
.meas tran sst_leg_up_v param='sst_leg_vdd - sst_leg_vpadp'
.meas tran sst_leg_dn_v param='sst_leg_vpadn'
.meas tran sst_leg_up_ohm param='(sst_leg_vdd - sst_leg_vpadp)/abs(sst_leg_i_up)'
.meas tran sst_leg_dn_ohm param='sst_leg_vpadn/abs(sst_leg_i_dn)'
.meas tran sst_leg_rppd_up_pct param='100*(sst_leg_vdp - sst_leg_vpadp)/(sst_leg_vdd - sst_leg_vpadp)'
.meas tran sst_leg_rppd_dn_pct param='100*(sst_leg_vpadn - sst_leg_vdn)/sst_leg_vpadn'
.meas tran sst_leg_rppd_share_pct param='min(sst_leg_rppd_up_pct, sst_leg_rppd_dn_pct)'
.meas tran sst_leg_updn_diff_pct param='200*abs(sst_leg_up_ohm - sst_leg_dn_ohm)/(sst_leg_up_ohm + sst_leg_dn_ohm)'
.meas tran sst_count_up param='sst_leg_up_ohm/50'
.meas tran sst_count_dn param='sst_leg_dn_ohm/50'

* pad-node capacitance, second triangle
* i(V) runs from the pin into the source, so the block's own current is -i(V)
.meas tran sst_cp_ir find i(VTCP) at=1133.33p
.meas tran sst_cp_if find i(VTCP) at=1466.67p
.meas tran sst_cn_ir find i(VTCN) at=1133.33p
.meas tran sst_cn_if find i(VTCN) at=1466.67p
.meas tran sst_pad_cap_p_ff param='(sst_cp_if - sst_cp_ir)/(2*1.8e8)*1e15'
.meas tran sst_pad_cap_n_ff param='(sst_cn_if - sst_cn_ir)/(2*1.8e8)*1e15'
.meas tran sst_pad_cap_ff param='max(sst_pad_cap_p_ff, sst_pad_cap_n_ff)'
.meas tran sst_k9p_ir find i(VTKP) at=1133.33p
.meas tran sst_k9p_if find i(VTKP) at=1466.67p
.meas tran sst_k9n_ir find i(VTKN) at=1133.33p
.meas tran sst_k9n_if find i(VTKN) at=1466.67p
.meas tran sst_pad_cap_k9p_ff param='(sst_k9p_if - sst_k9p_ir)/(2*1.8e8)*1e15'
.meas tran sst_pad_cap_k9n_ff param='(sst_k9n_if - sst_k9n_ir)/(2*1.8e8)*1e15'
.meas tran sst_pad_cap_k9_ff param='max(sst_pad_cap_k9p_ff, sst_pad_cap_k9n_ff)'
.meas tran sst_co_ir find i(VTOP) at=1133.33p
.meas tran sst_co_if find i(VTOP) at=1466.67p
.meas tran sst_pad_cap_off_ff param='(sst_co_if - sst_co_ir)/(2*2*1.8e8)*1e15'
.end
