# Design notes: what changed from the reference design, and why

The reference design is the 16 Gb/s SerDes transmitter for ADCs by Han Jiali et
al., "A 16 Gb/s SerDes Transmitter for High-Speed and High-Precision Analog-to-Digital
Converters" (title translated from Chinese), Journal of Xi'an Jiaotong University, 58(9),
173-182, 2024, DOI 10.7652/xjtubxb202409017. Section numbers below are the paper's. Figures
name their run; all are from schematic simulations (no block is drawn yet).

## Rate, kit and swing
3 Gb/s instead of 16: the half-rate clock is 1.5 GHz and the parallel clock 300 MHz, which
IHP SG13G2's 1.2 V thin-oxide CMOS carries with static CMOS logic throughout (a CML latch would
need 0.55 V of swing; kit notes). The swing is the SST swing of a 1.2 V supply; the far-end eye
is held to 200 mV over a 6 dB channel.

## Driver (sec. 3.1, 3.2): one slice array for impedance and de-emphasis
Kept: the slice-split SST driver whose one array gives both the impedance (the number of
enabled slices) and the 2-tap de-emphasis (main/post split). Changed: 16 slices a side, not 32,
and separate pull-up and pull-down counts (Ku, Kd), because at 1.2 V the PMOS and NMOS move
apart over corners; the slice-ratio value is then -20 lg(1 - N/Ku - N/Kd) (design review R4).
- Leg: rppd w = 1 um, l = 1.57 um (473 ohm at tt, of which 70 ohm are the two contact heads),
  NMOS 9.6 um (8 fingers), PMOS 26.4 um (12 fingers), 550 ohm a leg at tt with 86 % in the
  rppd (sst_leg bench, tt). The 1 um rppd is the one the replica will copy, so its width error
  cancels in calibration; a wider one adds about 0.7 fF a leg on the pad.
- Counts the calibration will need (sst_leg bench, leg resistance / 50 ohm): 11.0 at tt, 12.4
  at slow, 9.8 at fast. The architecture estimated about 14 at slow and 9 at fast; the rppd
  carries more of the leg here (86 % at tt), so the counts spread less. All stay inside 8..16.
- Pre-driver: d = sel ? !post : main by two equal tri-state inverters (m and pb), then NOR2 and
  NAND2 with the enables, then inverters of 10/5 um (pg) and 4.8/2.4 um (ng); main/post skew
  0.5 ps (predrv bench).
- Until calibration exists the lane and the driver decks run at Ku = Kd = 11 at every corner.
  At slow and fast that count misses 45..55 ohm (see the results table and signoff/pending).

## Clock path (sec. 2.1, 2.2)
Kept: the AC-coupled CMOS input with a feedback resistor that biases the first inverter at its
threshold, followed by cross-coupled inverters (clkbuf: 150 fF MIM and 10 kohm rppd a side, four
stages with a quarter-size cross-coupled pair after each). Dropped: the CML driver with
capacitive degeneration (the bench's clock is already a 0.4 V differential swing) and the
duty-cycle calibration loop. In its place a duty budget of 3 % (20 ps) and a bench that feeds a
45/55 % input: the output duty error is 1.1 / 2.2 / 0.4 % at tt / slow / fast (clkbuf bench).

## Serialiser (architecture revision 2, design review R1, R2, R10)
Half-rate throughout, as the reference design, with the retiming written edge by edge: em a
latch of E open while ck is low, om a flop of O on ck rising, ep a latch of em open while ck
is high, op a latch of om open while ck is low; main mux a = em, b = om, post mux a = op, b = ep.
The mux is a transmission-gate mux: the first clocked-inverter mux let a data change 200 ps
before the selecting edge charge its inner stack node, which moved the edge by up to 15 ps with
the bit history (Design failures, ser5, rtm, mux2).

## Termination and pad (sec. 4)
Dropped: the T-coil. The pad-node capacitance is held instead: sst_out adds 125 to 135 fF a side
with 11 legs on (sst_leg bench), and the near-end return loss is 22.4 / 19.7 / 20.8 dB at
tt / slow / fast (blocks bench, Ku = Kd = 11) against the 14 dB limit.

## Channel (bench model)
Each side a 50 ohm odd-mode RLGC ladder of 8 ps sections with skin (four R-L cells) and
dielectric (three R-C branches, tan delta 0.02) loss; 25 sections (200 ps) give -6.0 dB at
1.5 GHz, 37 sections -9.0 dB. Fitting 6 dB into 200 ps makes R/(omega L) about 0.7 at 1.5 GHz,
lossier per length than most package routes, so the line's |Zc| is about 69 ohm at 1.5 GHz and
rises further at low frequency: a harder channel than a longer, gentler trace of the same loss
(reflections add to the ISI). It is the project's own model; no standard is claimed.

## Supplies
The lane has four supply pins (gearbox cells, clocking and data path, pre-drivers, SST legs) so
that the lane bench prints each part's energy against the budget (architecture, Budgets). On
chip all four are the lane's 1.2 V.

## Lane run time
The transistor lane (about 2,500 PSP transistors, 84 ns simulated) took 39 CPU minutes at tt
with a 5 ps largest step; at 43 ms a Newton iteration the step limit set most time points. The
bench now gives ngspice a 20 ps step (its largest) and leaves the edges to its error control.
On the same netlist at tt (sim lane, schematic) the two gave: eye height 520.3 mV (5 ps) and
519.8 mV (20 ps), eye width 0.844 and 0.828 UI (one step of the 64-phase scan apart), energy
6.020 and 6.032 pJ/bit, 0 errors in 127 bits both; CPU time 2225 s and 1075 s.

## Resistor-model warnings in the driver decks
The driver decks' logs (driver_zout at tt, sim driver_zout) carry one warning per rppd of
sst_out, "V(i1,c) voltage is greater than specified by vmax". The kit's rppd model sets no vmax,
so the r3_cmc default of 9.9e9 V applies: the warnings come from the first, undamped Newton
attempt at the operating point, before ngspice's dynamic gmin stepping, which then converges
(padp 0.900 V, padn 0.299 V in the same deck run as .op alone). The sst_leg bench, which starts
from a simpler point, shows none. They are read as harmless; no figure depends on them.

## Calibration: rules for the blocks not built yet
From the second review of the plan (Second review of the plan: cases that held, case 1):
- cmp = 1 means the replica's drop exceeds V(rcal), in both modes (mode 0: V(repdn) > V(rcal);
  mode 1: VDD - V(repup) > V(rcal)); the search moves up on cmp = 1, and its result is the
  smallest count with cmp = 0.
- Phase lengths in ck300 cycles, named parameters of tx_cal: phi1 16, gap 1, phi2 24, strobe 1,
  gap 1 (43 cycles, 143 ns a decision, inside 200 ns). cal_cmp resolves within them at every
  corner and its bench prints the margin.
- cal_cmp's bench is driven by tx_cal's own waveforms and checks each decision.
- cal_rep copies the leg exactly: rppd w = 1 um, l = 1.57 um; PMOS 26.4 um, 12 fingers;
  NMOS 9.6 um, 8 fingers.
