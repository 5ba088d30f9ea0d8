# sst-tx logic

tx_logic is the lane's digital part: it takes the 20-bit words, feeds them to the two 5:1
serialisers, runs the impedance calibration, starts the duty-cycle correction loop (dcc) and drives
the 16 slices of each side. It is written in synthesisable SystemVerilog, one module a file, and
mapped to the kit's standard cells. The pins are listed in the sst-tx datasheet (Pins), the
registers in its Register map section.

## Clocks and reset

The logic has two clocks. ck300 is 300 MHz from div5 and clocks the data path, the calibration
and the slice map. hclk is the host's clock, 25 to 100 MHz, and clocks the registers and the
watchdog. The two are asynchronous to each other; every signal that passes between them goes
through tx_sync_bus or tx_sync_bit.

rstn is asynchronous. Its falling edge clears every flop at once. Each clock domain releases
through its own tx_reset_sync, on the second rising edge of its clock after rstn rises. In the
lane rstn also resets div5, so ck300 is still while rstn is released and the ck300 domain leaves
reset on the second ck300 edge that follows.

In reset the slices hold the default count of 11 legs a side with no post legs, the replica is
off (eu, ed, half, mode, cal_on and the comparator phases low), dcc_en is low, dq_e, dq_o and
wclk are 0, and every register reads 0.

## tx_logic

tx_logic connects the modules below. The registers (tx_regs) sit in the hclk domain. Their
settings (start, override, dcc, PRBS mode, N and the two override counts) cross to ck300 as one
18-bit word through a tx_sync_bus, and the ck300 side acts on them only once the first word has
arrived. dcc's rail flag (dcc_rail, asynchronous) enters the ck300 domain through a tx_sync_bit.
The status (cal_done, cal_fail, n_clamped, running, failed, step, the two counts found and the
synchronised rail flag) crosses back to hclk as one 19-bit word through a second tx_sync_bus.

The data path is tx_prbs and tx_gearbox. With the PRBS mode at 0 the gearbox takes din; with
any other mode it takes tx_prbs's word, and din is ignored. The choice is a multiplexer in front
of the gearbox, so the latency from din to dq_e and dq_o is the gearbox's own. Because the
gearbox is reset by the synchronised ck300 reset, wclk first rises on the third ck300 rising
edge after rstn rises.

## tx_gearbox

The gearbox turns each 20-bit word at 150 MHz into two 5-bit half-words at 300 MHz, one for the
even and one for the odd serialiser. It has one clock, ck300. wclk is a flop that toggles on
every ck300 rising edge, so it is ck300 / 2; it leaves the IP as the 150 MHz word clock.

A capture edge is the ck300 rising edge at which wclk goes from 0 to 1. On it all 20 bits of din
are sampled at once: the low half goes straight into the output flops and the high half into an
enabled holding register, which loads on the capture edge only. On the next ck300 edge the held
high half goes to the output flops. Four copies of the wclk flop drive the twenty multiplexer
selects, five each, so that no net exceeds the Liberty's fanout limit of 8 and the load on the
wclk pin stays off the internal timing.

The line carries e0 o0 e1 o1 ... e4 o4 of each half-word, bit 0 first:

| ck300 cycle | dq_e[i] | dq_o[i] |
|---|---|---|
| from the capture edge | din[2i] | din[2i+1] |
| from the next edge | din[10+2i] | din[11+2i] |

Latency. The capture edge itself loads din[9:0] into dq_e and dq_o, so a word shows on the
outputs one clock-to-q after its capture edge: a latency of 0 ck300 cycles. Its high half
follows on the next ck300 edge. dq_e and dq_o come straight from flops; the serialisers load
them 2.67 ns after ck300 rises, well inside the 3.33 ns for which they are stable.

Input timing. din is sampled at the capture edge and at no other edge, so it must meet set-up
and hold at that ck300 edge only. The wclk pin follows the capture edge by one flop's
clock-to-q, so a source that launches din on wclk's rising edge meets hold by that clock-to-q
and has one wclk period, 6.67 ns, less those delays for set-up. The lane bench changes din midway between wclk
edges.

Reset. rstn low clears every flop asynchronously: wclk, dq_e and dq_o are 0. If ck300 is still
when rstn is released, the first ck300 rising edge after the release raises wclk and captures the
first word. The lane bench drives the synthesised gearbox from rstn directly; inside tx_logic its
reset comes through the ck300 reset synchroniser.

## tx_prbs

tx_prbs generates the test patterns in place of din: mode 1 is PRBS7 (x^7 + x^6 + 1), mode 2
PRBS15 (x^15 + x^14 + 1) and mode 3 PRBS31 (x^31 + x^28 + 1). It keeps the last 31 bits sent
and advances them by 20 bits every second ck300 cycle, so it gives one word per wclk period; the
gearbox takes each word exactly once whatever the phase between the two. Bit 0 of a word is its
oldest bit, so the line carries the sequence in order. A change of mode reseeds the register
from all ones, advanced by one word, so that the first word sent already belongs to the
sequence. With the mode at 0 the generator holds still.

## tx_regs

tx_regs holds the eight registers in the hclk domain. A write takes effect on the hclk rising
edge at which reg_write is high; each register is written whole, and bits above its field are
ignored. A read has no strobe: reg_read_data follows reg_address through logic alone, and the
host samples it at its next hclk edge. Every register resets to 0.

The control register's bit 7 is read only: it shows dcc's rail flag as the ck300 side last
synchronised it, whether or not dcc is on. The status register, the two counts found and that bit
read 0 until the ck300 side has sent its first status word. The watchdog's no-clock flag overrides
the status register: with no ck300 there is no status to cross, so the register reads failed with
step 1 from the hclk side alone.

## tx_seq

tx_seq runs the bring-up. It has two parts: a watchdog in the hclk domain that decides whether
ck300 is running, and a sequencer in the ck300 domain that settles dcc and runs the
calibration.

The watchdog waits for the start bit. It then counts hclk cycles and the edges of an indicator,
bit 4 of a ck300 counter (ck300 / 32), seen through a tx_sync_bit. The counter runs once the
start bit has reached the ck300 side. The indicator's half period, 16 ck300 cycles or 53 ns, is
longer than the slowest hclk period, 40 ns, so hclk samples every level. Four indicator edges
mean the clock is seen, and the flag passes to ck300 through a tx_sync_bit. If the time-out
expires first, the watchdog raises no_clock, which the register block shows at once and which
also passes to ck300. Both outcomes are final until reset. Elaboration fails if the parameters
would let the slowest hclk miss an indicator level, or let the watchdog expire at the fastest
hclk before a running ck300 is seen.

The sequencer starts in RESET. When the clock is seen and the start bit has arrived, it goes to
CAL_DOWN with cal_on high and starts the pull-down search; when that is done it starts the
pull-up search in CAL_UP; when that is done it drops cal_on and applies the requested
de-emphasis in DEEMPH; when the slice map confirms it, the sequencer enters RUN.
With the override bit set it goes from RESET straight to RUN with the override counts and the
de-emphasis applied, and no search runs. RUN and FAIL are left only through reset.

With the control register's dcc bit set at the start, the sequencer first goes from RESET to
DCC and raises dcc_en, which starts the analog loop. DCC is a fixed wait of DCC_SETTLE_CYCLES,
128 ck300 cycles or 427 ns: the loop settles within 200 ns, and the wait covers twice that
plus the two cycles of the rail flag's synchroniser. At the ck300 edge that ends the wait the
sequencer reads the synchronised rail flag. A railed loop (out of trim, its trim at an end of its range) ends
in FAIL with step 5, no search started, and the driver at the default count (the override
counts under override) with no post legs. Otherwise the sequence goes on as without dcc: to
CAL_DOWN, or with the override bit set to RUN, so that the clock is settled before data leaves
under override too. The override bit is read where the sequence branches, at the end of the
wait. The flag is read once: it passes the synchroniser's two flops, so it counts if it is high
at the first flop's edge two ck300 cycles before the end of the wait, and a later rise changes
nothing in the sequence. It stays readable in the control register.

The dcc bit is taken at the start only. dcc_en is high from the start of DCC until reset, in RUN
and in FAIL alike (a railed loop keeps running, so that its flag can be read), and low with the
bit clear. A change of the bit after the start takes effect at the next start. Because RUN and
FAIL are left only through reset, which clears every register, the next start is the first
after a reset, and the bit written with it is the one taken. With the bit clear at the start the
sequence, its timing and its status are those without dcc.

The driver's counts follow one rule in every state: the override counts while the override bit is
set, the counts found while the sequencer is in DEEMPH or RUN after searches that passed, and the
default of 11 otherwise, which includes DCC and FAIL. N, the override bit and the override counts
take effect whenever they change, in RUN too.

One time-out covers the whole calibration. A timer counts ck300 cycles in CAL_DOWN, CAL_UP and
DEEMPH and is not cleared between them, so it measures from the start of the pull-down search.
The same timer counts the dcc wait and is cleared at its end, so the calibration's time-out is
the same with dcc and without.
When it reaches SEQUENCE_TIMEOUT_CYCLES the sequencer goes to FAIL, drops cal_on and reports the
step it was in. The two searches take at most about 1.45 us of the 8 us allowed. A calibration whose
searches end with cal_fail goes through DEEMPH to FAIL with step 0: the driver keeps the default
count with the requested N, clamped.

| step | meaning |
|---|---|
| 0 | none, or searches that ended with cal_fail |
| 1 | no ck300 (watchdog) |
| 2 | pull-down search timed out |
| 3 | pull-up search timed out |
| 4 | de-emphasis not confirmed in time |
| 5 | dcc railed at the end of its settle step |

| parameter | default | what |
|---|---|---|
| HCLK_MIN_MHZ, HCLK_MAX_MHZ | 25, 100 | hclk range the watchdog is checked for |
| INDICATOR_BIT | 4 | ck300 counter bit seen from hclk (ck300 / 32) |
| CLOCK_SEEN_EDGES | 4 | indicator edges that mean ck300 runs |
| WATCHDOG_TIMEOUT_CYCLES | 256 | hclk cycles from start to no_clock: 2.56 us at 100 MHz, 10.24 us at 25 MHz |
| SEQUENCE_TIMEOUT_CYCLES | 2400 | ck300 cycles from the start of the pull-down search to FAIL: 8 us |
| DCC_SETTLE_CYCLES | 128 | ck300 cycles of the dcc settle step, from dcc_en rising to the rail flag's read: 427 ns |
| COUNT_DEFAULT | 11 | legs a side when no calibrated count applies |

## tx_cal

tx_cal runs one binary search for each side of the driver on the replica cal_rep and the
comparator cal_cmp. The sequencer starts the pull-down search (mode 0, counts on ed) and then
the pull-up search (mode 1, counts on eu); the other array stays off, and half is high
throughout, so that the replica's half leg rounds the result to the nearest count.

Each decision takes 43 ck300 cycles, 143 ns: phi1 for 16 cycles while the comparator zeroes on
V(rcal), a gap of 1, phi2 for 24 while it samples the replica's drop, strobe for 1 and a gap of
1. The trial count is on eu or ed from the decision's first cycle, when phi1 rises, to its last.
cmp = 1 means the replica's drop still exceeds V(rcal), so the count is too small, in both
modes.

cmp is taken through two flops: one on cmp itself, at the ck300 edge on which strobe falls, and
then the search's own registers. The comparator therefore has one ck300 period, 3.33 ns less
set-up, from strobe's rising edge to resolve. The search registers hold both outcomes of the
pending decision ready before cmp arrives, so the next trial count is on eu or ed from the first
cycle of the next decision.

The search runs over the counts 0 to 17 with a first trial of 8 and takes four or five
decisions. Its result is the smallest count whose drop is below V(rcal); 17 means that no count
reaches it. After the pull-up search cal_done rises, and cal_fail is set if either result lies
outside 8 to 16. The counts tx_cal offers are the results when they passed and the default of 11
otherwise. cal_on low stops a search at the next ck300 edge and turns the replica off; the results
of finished searches are kept.

| parameter | default | what |
|---|---|---|
| PHI1_CYCLES, GAP1_CYCLES, PHI2_CYCLES, STROBE_CYCLES, GAP2_CYCLES | 16, 1, 24, 1, 1 | ck300 cycles of each phase of a decision |
| LEGS | 16 | legs a side |
| COUNT_MIN | 8 | smallest count that passes |
| COUNT_DEFAULT | 11 | counts offered after a failed search |

## tx_slicemap

tx_slicemap turns the two counts and N into the slice controls on every ck300 cycle, so that a
later override or change of N is clamped too. en_up and en_dn are thermometer codes from leg 0,
each count limited to 16. The post legs are the top N of the legs enabled both ways; N is
clamped to (k - 1) / 2, rounded down, where k is the smaller count, and n_clamped reports a
clamp. N is 0 until the sequencer applies the de-emphasis. The outputs come from flops, and
deemph_applied confirms the de-emphasis to the sequencer when the slices carry it. In reset the
slices hold 11 legs a side and no post legs.

## tx_sync_bus

tx_sync_bus carries a multi-bit value from one clock domain to another with a request and
acknowledge handshake. When the handshake is idle and the value differs from the one last sent,
the source copies it into a holding register and toggles the request. The copy stays put until
the acknowledge comes back, so the destination takes it whole. The request reaches the
destination through two flops, and the destination takes the held copy on the third destination
edge after the request toggles; its valid flag rises with the first copy and stays high until
reset. The acknowledge returns through two source flops. A value that changes during a
handshake is sent when it ends; intermediate values can be skipped, and the last one always
arrives. The first copy after reset is sent even if it is all zeros.

## tx_sync_bit

tx_sync_bit is a two-flop synchroniser for a single level, reset to 0. It carries the
watchdog's indicator and flags, dcc's rail flag and the handshake lines of tx_sync_bus.

## tx_reset_sync

tx_reset_sync asserts its reset output at once when rstn falls and releases it on the second
rising edge of its clock after rstn rises. tx_logic has one for ck300 and one for hclk.

## Synthesis

make netlist maps the gearbox alone and the rest of tx_logic, with the gearbox a blackbox, to
the kit's standard cells with Yosys, using the typical Liberty at 1.20 V and 25 C and a delay
target of one ck300 period, 3333 ps. Constants come from the kit's tie cells. abc does not
buffer nets that flops drive, so the gearbox holds its fanout to the Liberty's limit of 8 in the
RTL. rtl/netlist_to_spice.py writes each result as a SPICE subcircuit of the kit's cells: bus
bits get flat names (din[3] becomes din3), characters other than letters, digits and '_' become
'_', and an output pin that synthesis left open gets a net of its own. The text depends only on
the sources, so the committed gearbox netlist can be checked against a fresh build.
