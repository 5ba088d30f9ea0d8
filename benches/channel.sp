* one 8 ps section, series then shunt
* R, L and C alone: LTRA stalls the transient, and TXL and CPL have no valid ac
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

* half shunt at each end
.subckt chan_shunt_half a vss
C0 a vss 0.08p      ; C0 / 2
Rd1 a d1 120.0k     ; 2 x Rd1 of a section
Cd1 d1 vss 2.652f   ; Cd1 / 2, corner 0.5 GHz
Rd2 a d2 25.76k     ; 2 x Rd2
Cd2 d2 vss 1.765f   ; Cd2 / 2, corner 3.5 GHz
Rd3 a d3 2.448k     ; 2 x Rd3
Cd3 d3 vss 2.600f   ; Cd3 / 2, corner 25 GHz
.ends chan_shunt_half

* last section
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

* 6 dB line, 25 sections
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

* 9 dB line, 37 sections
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

* differential channels
* the two sides are uncoupled odd-mode lines, so the model holds for SDD21 and the
* differential pulse alone
.subckt chan6db np nn fp fn vss
Xp np fp vss chan_line6db   ; p side
Xn nn fn vss chan_line6db   ; n side, identical
.ends chan6db

.subckt chan9db np nn fp fn vss
Xp np fp vss chan_line9db   ; p side
Xn nn fn vss chan_line9db   ; n side, identical
.ends chan9db

* pad and esd
* the kit's bondpad model is empty, so this capacitor stands for both
.subckt pad_esd pad vss
C1 pad vss 200f     ; bond pad and ESD diodes, 200 fF a pad
.ends pad_esd
