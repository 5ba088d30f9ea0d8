* channel: bench model of the organic-package trace between the transmitter's pads and the
* receiver.
*
* Subcircuits
*   chan6db np nn fp fn vss   near-end p/n to far-end p/n; |SDD21| = -6.0 dB at 1.5 GHz, pads
*                             not included, 100 ohm differential reference (50 ohm each side)
*   chan9db np nn fp fn vss   the same trace made longer: |SDD21| = -9.0 dB at 1.5 GHz (the
*                             model's 9 dB row)
*   pad_esd pad vss           200 fF of pad and ESD at one pad.  Benches put one at each end of
*                             each side and 100 ohm differential at the far end.
*
* Each side is the odd-mode line of the differential trace: a 50 ohm RLGC ladder referenced to
* vss.  The two sides are not coupled, so the even mode equals the odd mode; only SDD21 and the
* differential pulse are meant to be read from this model.  R, L and C elements only (no LTRA,
* TXL or CPL: the first stalls, the others have no valid ac).
*
* Line per 8 ps section (one section = about 1.3 mm of build-up stripline at 6.1 ps/mm):
*   L0 = Z0 * td = 50 ohm * 8 ps = 0.4 nH and C0 = td / Z0 = 0.16 pF, the high-frequency
*   (external) values: Z0 = 50 ohm, section resonance 1/(pi td) = 40 GHz, four times above the
*   10 GHz that a 333 ps pulse with 40 ps edges still carries.
*   chan6db: 25 sections = 200 ps (about 33 mm), 2 x 25 sections in the lane deck.
*   chan9db: 37 sections = 296 ps (about 49 mm), the whole count nearest -9.0 dB.  The loss in
*   dB is not quite proportional to length (the lossy line's impedance at 1.5 GHz is above the
*   50 ohm of the terminations), so 1.48 times the length, not 1.5, adds the 3 dB.
*   Delay: 200 ps (296 ps) at high frequency; the internal inductance below makes the group
*   delay at 1.5 GHz 253 ps (362 ps).
* Skin loss: R(f) = Rdc * sqrt(1 + f / 100 MHz), the onset of a 13 um thick copper trace (skin
*   depth half the thickness at 100 MHz).  Series R||L cells, each with its corner
*   f_k = R_k / (2 pi L_k), staggered by 6x from 0.1 to 21.6 GHz; their R_k (in units of Rdc:
*   0.737, 1.631, 4.859, 13.396) are the non-negative least-squares fit of
*   Rdc + sum R_k (f/f_k)^2 / (1 + (f/f_k)^2) to that R(f); the fit is within 2.3 % from
*   0.1 to 20 GHz.  The L_k are the internal inductance that goes with the skin resistance
*   (it adds 1.74 nH a section at dc and vanishes at high frequency).
*   Rdc = 0.905 ohm a section (22.6 ohm a side for chan6db) is the one free value, set so that
*   chan6db gives -6.0 dB at 1.5 GHz.  The loss is the architecture's figure: for a 33 mm
*   route it means a narrow trace, lossier than most package routes (a stress channel).
* Dielectric loss: G(f) = 2 pi f C0 tan(delta), tan(delta) = 0.02 (the upper end of organic
*   build-up films and cores at a few GHz; a round value, not a vendor's figure).  Shunt
*   series-R-C (Debye) branches with corners f_k = 1 / (2 pi R_k C_k) at 0.5, 3.5 and 25 GHz;
*   above its corner a branch conducts 1/R_k.  1/R_k = x_k * 2 pi f_k C0 tan(delta) with
*   x_k = 1.657, 1.103, 1.625, the non-negative least-squares fit to G(f), within 2.3 % from
*   1 to 20 GHz (below 1 GHz the dielectric loss is under 0.1 dB).  The C_k add 14 fF a
*   section at low frequency, the rise of permittivity that goes with a constant loss tangent.
* The ladder is Y/2, (Z, Y) x (n-1), Z, Y/2: chan_shunt_half, chan_sec x (n-1), chan_end.
*
* What was run (ngspice 45, the channel's pytest): .ac |SDD21| at 1.5 GHz -5.999 dB (chan6db)
* and -8.993 dB (chan9db); a transient single-UI pulse (333.3 ps, 40 ps edges, 50 ohm each
* side) against the inverse FFT of the .ac response: peak and rms differences under 0.005 % of
* the peak for both; one section's R(f) and G(f) against the laws above (within 3 %); the
* ladder against a continuous line with the same Z and Y per section: within 0.16 dB (chan6db)
* and 0.23 dB (chan9db) up to 5 GHz, 0.8 dB (1.2 dB) more loss at 10 GHz, the lumped
* sections' price.  The pads are not in these figures.

* one section: series branch a -> b, then the shunt branch at b
.subckt chan_sec a b vss
R0 a s1 0.905       ; Rdc of 8 ps of trace: 22.6 ohm in 25 sections, sets -6.0 dB at 1.5 GHz
L0 s1 s2 0.4n       ; external inductance Z0 * td = 50 ohm * 8 ps
R1 s2 s3 0.667      ; skin cell 1: 0.737 Rdc, corner 0.1 GHz
L1 s2 s3 1.062n     ; R1 / (2 pi 0.1 GHz)
R2 s3 s4 1.477      ; skin cell 2: 1.631 Rdc, corner 0.6 GHz
L2 s3 s4 0.3917n    ; R2 / (2 pi 0.6 GHz)
R3 s4 s5 4.399      ; skin cell 3: 4.859 Rdc, corner 3.6 GHz
L3 s4 s5 0.1945n    ; R3 / (2 pi 3.6 GHz)
R4 s5 b 12.13       ; skin cell 4: 13.40 Rdc, corner 21.6 GHz
L4 s5 b 0.08936n    ; R4 / (2 pi 21.6 GHz)
C0 b vss 0.16p      ; td / Z0 = 8 ps / 50 ohm
Rd1 b d1 60.01k     ; Debye branch 1: 1/R = 1.657 * 2 pi 0.5 GHz * C0 * 0.02
Cd1 d1 vss 5.304f   ; corner 1 / (2 pi Rd1 Cd1) = 0.5 GHz
Rd2 b d2 12.88k     ; Debye branch 2: 1/R = 1.103 * 2 pi 3.5 GHz * C0 * 0.02
Cd2 d2 vss 3.531f   ; corner 3.5 GHz
Rd3 b d3 1.224k     ; Debye branch 3: 1/R = 1.625 * 2 pi 25 GHz * C0 * 0.02
Cd3 d3 vss 5.201f   ; corner 25 GHz
.ends chan_sec

* the half shunt that ends the ladder: C0 / 2 and Debye branches of half the admittance
.subckt chan_shunt_half a vss
C0 a vss 0.08p      ; C0 / 2
Rd1 a d1 120.0k     ; 2 x Rd1 of a section
Cd1 d1 vss 2.652f   ; Cd1 / 2, corner 0.5 GHz
Rd2 a d2 25.76k     ; 2 x Rd2
Cd2 d2 vss 1.765f   ; Cd2 / 2, corner 3.5 GHz
Rd3 a d3 2.448k     ; 2 x Rd3
Cd3 d3 vss 2.600f   ; Cd3 / 2, corner 25 GHz
.ends chan_shunt_half

* last section: series branch a -> b, half shunt at b
.subckt chan_end a b vss
R0 a s1 0.905       ; as chan_sec
L0 s1 s2 0.4n
R1 s2 s3 0.667
L1 s2 s3 1.062n
R2 s3 s4 1.477
L2 s3 s4 0.3917n
R3 s4 s5 4.399
L3 s4 s5 0.1945n
R4 s5 b 12.13
L4 s5 b 0.08936n
Xh b vss chan_shunt_half
.ends chan_end

* one side of the 6 dB trace: 25 sections, 200 ps
.subckt chan_line6db a b vss
Xh a vss chan_shunt_half
X1 a n1 vss chan_sec
X2 n1 n2 vss chan_sec
X3 n2 n3 vss chan_sec
X4 n3 n4 vss chan_sec
X5 n4 n5 vss chan_sec
X6 n5 n6 vss chan_sec
X7 n6 n7 vss chan_sec
X8 n7 n8 vss chan_sec
X9 n8 n9 vss chan_sec
X10 n9 n10 vss chan_sec
X11 n10 n11 vss chan_sec
X12 n11 n12 vss chan_sec
X13 n12 n13 vss chan_sec
X14 n13 n14 vss chan_sec
X15 n14 n15 vss chan_sec
X16 n15 n16 vss chan_sec
X17 n16 n17 vss chan_sec
X18 n17 n18 vss chan_sec
X19 n18 n19 vss chan_sec
X20 n19 n20 vss chan_sec
X21 n20 n21 vss chan_sec
X22 n21 n22 vss chan_sec
X23 n22 n23 vss chan_sec
X24 n23 n24 vss chan_sec
X25 n24 b vss chan_end
.ends chan_line6db

* one side of the 9 dB trace: 37 sections, 296 ps
.subckt chan_line9db a b vss
Xh a vss chan_shunt_half
X1 a n1 vss chan_sec
X2 n1 n2 vss chan_sec
X3 n2 n3 vss chan_sec
X4 n3 n4 vss chan_sec
X5 n4 n5 vss chan_sec
X6 n5 n6 vss chan_sec
X7 n6 n7 vss chan_sec
X8 n7 n8 vss chan_sec
X9 n8 n9 vss chan_sec
X10 n9 n10 vss chan_sec
X11 n10 n11 vss chan_sec
X12 n11 n12 vss chan_sec
X13 n12 n13 vss chan_sec
X14 n13 n14 vss chan_sec
X15 n14 n15 vss chan_sec
X16 n15 n16 vss chan_sec
X17 n16 n17 vss chan_sec
X18 n17 n18 vss chan_sec
X19 n18 n19 vss chan_sec
X20 n19 n20 vss chan_sec
X21 n20 n21 vss chan_sec
X22 n21 n22 vss chan_sec
X23 n22 n23 vss chan_sec
X24 n23 n24 vss chan_sec
X25 n24 n25 vss chan_sec
X26 n25 n26 vss chan_sec
X27 n26 n27 vss chan_sec
X28 n27 n28 vss chan_sec
X29 n28 n29 vss chan_sec
X30 n29 n30 vss chan_sec
X31 n30 n31 vss chan_sec
X32 n31 n32 vss chan_sec
X33 n32 n33 vss chan_sec
X34 n33 n34 vss chan_sec
X35 n34 n35 vss chan_sec
X36 n35 n36 vss chan_sec
X37 n36 b vss chan_end
.ends chan_line9db

* the differential channels: two uncoupled odd-mode lines
.subckt chan6db np nn fp fn vss
Xp np fp vss chan_line6db   ; p side
Xn nn fn vss chan_line6db   ; n side, identical
.ends chan6db

.subckt chan9db np nn fp fn vss
Xp np fp vss chan_line9db   ; p side
Xn nn fn vss chan_line9db   ; n side, identical
.ends chan9db

* pad and ESD at one pad (the kit's bondpad model is empty)
.subckt pad_esd pad vss
C1 pad vss 200f     ; bond pad and ESD diodes together, the architecture's 200 fF a pad
.ends pad_esd
