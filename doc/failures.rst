.. ===========================================================================
.. failures.rst   design failures met on the way, cause and fix
.. ===========================================================================

hacpll design failures
======================

Each failure below was met in simulation while the first loop was built. The
cause and the fix are given in a few lines, so that the same slip is not made
twice.

1. Dividers
-----------

**div2 clock pair DC-coupled to the tank.** With the clock gates at vdd, the
clock pair sat in triode under the data pair's sources, and the outputs settled
equal with no division. Each side is now coupled through a 300 fF cap_cmim, with
the gates biased at vdd - 0.25 V from a 50 uA mirror into an rppd resistor.

**div2 out of headroom.** With 8 um clock and 12 um data devices the pair
needed about 0.85 V of gate drive, the tail node fell to 0.13 V, and the tail
mirror in triode gave 2.1 mA. Clock, data and holding devices were widened to
20 um and the tail mirror raised to 32 times its reference.

**div16 clock to fb longer than a cycle.** The input stage and clock driver
took 178 ps and the last stage 252 ps more, so fb trailed its clock edge by
422 ps and a sample half a cycle after the edge read the old state. The clock
driver is faster and lighter, and fb is taken from one stage earlier (qb7),
which brings clock to fb to 304 ps at typical.

2. Logic
--------

**Co-simulated output vector of 60 bits read all zero.** The Icarus shim of
d_cosim carries one 32-bit word a port. The wrapper's output is split into a
high and a low port, declared high part first, so the node list stays that of
one vector.

**Synthesis found no pll_ctrl.** read_slang elaborated only the wrapper, the
one top it found. The flow names the top with read_slang --top pll_ctrl.

**Amplitude trim read the previous trial.** The comparator decides on the edge
before the SAR samples it, so a step of one control clock reads the previous
code's answer. The SAR waits at least two clocks a step.

**Decisions against a held divider.** On the first control clock after div_rst
falls, the decisions were still taken against the held fb and added about 2 sub
LSB of error. The integral skips that clock, and the lock detector starts two
clocks later, once the synchronised state shows the running divider.

**DCO not started when the dividers restarted.** The codes took their presets
only as the loop started, so the tail turned on one control clock before the
divider restart. A start wait (start_wait, control clocks) now holds the preset
codes with the dividers in reset while bias and DCO start.

**Slips between the shift and lock ignored.** Loss of lock needed both
tracking and locked, so a Johnson state advancing one step every four clocks
after the shift gave 250 slips with no loss of lock. Loss of lock now follows
any slip in tracking (tb_pll_ctrl, slip between the shift and lock).

**A healthy search read as a stopped divider.** The first stopped-divider rule
in tb_pll_ctrl's stand-in fired on a healthy search, because the stand-in's
Johnson state advanced exactly 32 steps a control clock whatever the coarse
code, which reads as zero error on every trial. The stand-in now drifts with
the coarse code as a DCO does, and the rule needs every trial from the third
coarse trial on to read zero (bands lie at least 21.6 MHz apart against a
count of 9.8 MHz), which a live DCO cannot give.

**Logic over its budget (flow run).** The routed pll_ctrl has 5204 cells and
report_power gives 4.38 mW at typical, against the architecture's estimate of
about 2,000 cells and 2 mW. The clock tree and the flops' internal power are
3.4 mW of the total. The cells have not yet been counted by module, so where
the estimate went wrong is not known, and the logic has not been reduced. The
loop's total of 23.7 mW at typical stays within the power row's 36 mW.

3. Behavioural models
---------------------

**Behavioural Johnson counter did not count.** The XSPICE d_dff adds its rise
and fall delays (1 ns by default) to its clock delay, more than the 400 ps
clock period. Rise and fall delays are set to 1 ps and taken off the clock
delay.

**Behavioural DCO a quarter cycle late.** OpenVAF's idt holds its initial
condition only at the operating point, and the transient integral restarts
from zero. The phase is written as phase0 + idt(freq, 0).

**Edge lost between behavioural dividers.** adc_bridge sees div2's crossing
only at the next time point, which a digital event alone does not create, so
the hop was 3 ps late at a 4 ps step. A copy of the output delayed to 0.1 ps
past its crossing drives a spare dac_bridge, which forces a time point there.

4. Detector, bias and buffer
----------------------------

**StrongARM sampled about 64 ps late (bbpd).** With two inverters on the clock
and on fb, the decision flipped only when fb was 64 ps late at the pins, about
50 ps of it the sampler's own aperture while its tail node empties. A four-stage
fb chain trimmed to null the offset at typical left -1.49 ps at slow and
+0.89 ps at fast, because the aperture moves with corner and the trim does not.
ref and fb now race into one StrongARM through identical buffers, each input
driving one side of the pair and one of two parallel tail devices, so the first
edge both arms the sampler and leads the race. The offset is -0.03 ps at every
corner and crossing (bbpd bench, schematic).

**Loop zero off the detector's zero (pll_core).** The bbpd bench drives ref and
fb with equal edges. In pll_core the reference buffer drives a loaded net with a
slow upper half against the divider's output stage, so the loop settles with fb
16.5 ps late at typical, 22.6 ps at slow and 10.7 ps at fast. The error is static
and common to both decisions, so the loop holds it as a fixed skew. The
detector's ref pin now has its own buffer, loaded like fb, and the glue hangs
on a second one. That left fb's edge, taken where fb crosses fbb, 3.5 to
5.9 ps late, because fbb comes through one inverter more than fb: the bbpd
bench in pll_core's drive read 4.36, 5.41 and 2.49 ps at typical, slow and
fast. div16_tspc's first fbb inverter is now 1.35 times its pass gate, and the
offset reads 0.18, -0.22 and -0.38 ps (bbpd bench, schematic).

**Detector copy off the divider (bbpd).** The detector search drove fb from an
inverter standing in for the last Johnson stage, which put the zero 1.9 ps
early at typical against the bench. The search and the bench now carry the
stage and its loads on qb7, and a test holds both copies to div16_tspc device
by device.

**Decision memory of 4 ps (bbpd).** A NAND latch on the sampler outputs loaded
them differently with its state, so the flip point moved 4 ps with the previous
decision. Kit inverters now isolate the sampler from a NOR latch.

**Kickback moved the fb edge (bbpd).** With fb straight on the input pair,
kickback moved the fb pin edge by about 0.5 ps. The internal fb buffers isolate
it.

**Keepers latched (clkbuf).** Keepers on the second stage held the output still
below 0.6 V of input. Small keepers on the fourth stage only.

**No output at the slow corner (clkbuf).** A five-stage self-biased chain did
not switch at slow below 0.8 V of differential input, and the DCO reaches no
more than that at slow. The buffer was rebuilt with a gain stage at its input:
an AC-coupled NMOS pair with a mirror tail and rppd loads, a PMOS-mirror stage
from differential to single-ended, and a duty loop on the last inverters. It
switches from 0.3825 V (the lowest trimmed swing less 15 %) to 1.3225 V of
differential peak at every corner and crossing, at 3.82 mW at typical
(clkbuf bench, schematic).

**Comparator hysteresis (peakdet).** A NAND latch straight on the StrongARM
outputs gave about 15 mV of hysteresis, and code 0 tripped at 0.483 V against
0.45 V. Equal inverters isolate the outputs, followed by a NOR latch.

**Trip levels on a VDD ladder (peakdet).** The ladder ran from vdd and the
replica cancelled the followers' DC drop but not their rectification drop,
which grows with temperature, so the two errors cancelled only at low supply
with hot: at ss, 1.14 V, -40 C the trip read 10.77 % low with 8 wrong
decisions. The ladder now runs on a current-mode V_BE plus delta-V_BE sum of
the kit's pnp through rppd, and the replica runs at 2.3 times the followers'
current density, so its extra gate voltage tracks the rectification drop.
The trip reads 0.5 % at typical and 2.5 % at both crossings (peakdet bench,
schematic).

**Mirror ratio from fingers (peakdet).** A mirror of 2 against 4 fingers read
1.73 instead of 2 on the kit's finger edge effects. The mirrors are unit
copies, and a long weak-inversion mirror cut the ladder's supply sensitivity
from 1.9 % to 1.0 %.

**Knee selection ended at setting 1 (amp_trim).** With the new detector the
steps at settings 1 and 2 were 2 and 4 codes, and a limit of twice a single
whole-code step stopped the selection at setting 1, 15 codes below the knee.
The limit at setting 2 allows one code of quantisation. The selection now
ends 4.87 codes above the knee at typical, which is still open
(doc/attempts/knee_selection.rst).

**No headroom for a DC-coupled replica (peakdet).** With the tank at vdd, the
replica gate would have needed vdd plus half the level. The inputs are
AC-coupled, and the code moves the detector's bias instead of the replica's.

**Slow bias settling.** A 600 fF filter and the slow loop of the beta
multiplier settled in 470 ns. The core runs 20 uA a branch and the filter is
150 fF, which settles in 223 ns at typical.

5. DCO
------

**A resistor for each varactor cell.** An rppd large enough to bias one cell
(50 kohm and up) adds 5 to 10 fF at the inner node, more than the sub LSB, and
gave cell Q of 3 to 23 and steps of the wrong sign. Each bank and side shares
one inner node, one MIM and one rppd.

**Slow frequency settling after a fine code step.** With 20 kohm on the shared
fine node (1.3 pF) the charge of a code step took 26 ns to leave, two control
clocks, and the loop bench's DCO drifted 14 MHz over 80 ns after start. The
fine node's rppd is 2.5 kohm and the bank bias divider 5 kohm a side, 2.4 % of
the tank loss.

**Bank nodes, not the limiter, set the settling after a code step.** The
limiter gates stayed within 0.2 mV of vlim through every step. The common level
of the two bank nodes follows each step's charge and returned to vbank through
the 1.25 kohm rppds and the 1.2 kohm vbank divider in 3.4 ns, at about
0.15 MHz per mV. A step of 15 sub fingers left a 0.27 MHz tail, and the model
bench's 2 ns settles read the carries about 0.01 MHz high at typical. The
divider is now 500 and 750 ohm (1.3 ns), which costs 0.86 mW, and the bench
settles 8 ns (DCO-only runs at typical, schematic).

**DCO drift after a start.** The start kick left the limiter gates 0.44 V
apart. Through 20 kohm and about 1 pF they evened out in about 20 ns, and the
frequency slid 2.4 MHz over the first 50 ns (typical). At 5 kohm it slides
0.22 MHz over the same time, for about 2 % more tank loss. The swing at each
setting fell 1 to 2 %, and the error after trim at fast rose from 5.04 % to
7.25 % (swing bench, schematic).

**Bank bias collapsed to 0.2 V.** The coarse plate resistors went to the
shared bank bias, and closed bits pulled it down through their pull-downs.
Each coarse bit has its own divider from its code line.

**First cut at 6.45 GHz.** The tank capacitance was underestimated. The coarse
bank was scaled by 0.76 and a 0.91 pF MIM per side added.

**No sharp plateau.** With 0.26 um tail legs the swing still rose at code 63,
and with 1.04 um legs the knee is soft, at code 50 to 52 and 1.34 V, above the
detector's top level. A headroom element referred to vdd (the limiter) now
sets the knee at 0.94 to 0.98 V of differential peak at every corner (dco bench,
schematic).

**Carry error at the corners.** 0.067 MHz at typical with exact scaling,
because the sub node's rppd and wiring do not scale. A 2 % wider sub MIM brings
typical to 0.021 MHz, but slow is 0.071 and fast 0.096 MHz. With the sub and
prop fingers on the fine node of their side, the real carry at fine 0, 16 and
31 is within 0.02 MHz at every corner (dco bench, schematic).

**Tail sags after the legs switch on.** The legs' gate-drain charge kicked the
filtered mirror gate (20 kohm, 1 pF), and the swing sagged 2.6 % at typical and
5 % at fast for about 40 ns. The filter resistor is now 312 ohm (0.3 ns).

**Slow corner cannot reach the top swing levels.** At 1.14 V and 125 C the
tail reference diode's 0.5 V of overdrive left the bias output 82 mV, the legs
ran in triode, the swing stopped at 0.82 V at code 63, and the amplitude trim
ended at 63 for settings 4 to 7 (swing bench, 28.75 % error). A low-overdrive
reference and the limiter knee bring code 63 to 1.145 V at slow, and the worst
trimmed error is 5.4 % (swing bench, schematic).

**Knee selection missed the knee at fast.** The trimmed codes at fast rose by
2 to 5 codes a setting, and a step equal to the limit was counted as below the
knee, so every setting was kept and the selection ended at the cap, 8.3 codes
above the knee. The limiter bends the curve gradually, so a step equal to the
limit already holds the knee. A setting is now kept only while its step is
below the limit, and fast selects 3.3 codes above the knee (swing bench,
schematic).

**Trim step read noise as settling.** The first settling figures used a 2 %
band on the tail current, inside its own ripple, and a continuous band on the
detector output, which caught the comparator's kickback at every clock, so
every trial read as unsettled. The current is now taken as a five-cycle mean
within one LSB, and the detector is read just before each comparator edge. The
detector is the slowest at 25.6 ns after an amp_target change, so the trim
step resets to 3 control clocks.

**Extracted bank node too heavy for the fine range.** The first extracted core
carried 104 fF of wiring on each bank node against the schematic's 36 fF
estimate, most of it the varactors' gate straps and finger ends. Behind the
20 um node MIM the fine range fell to 46 MHz at slow, the worst band overlap
to 8 % and the drift share to 100 % (dco bench, slow, extracted). The node MIM
is now 44 um a side, which lifts the slow corner's fine range to 62 MHz, and
the pad MIMs and coarse bank were set again on the extracted core.

**One device a finger in the extraction.** Magic netlists every gate finger as
a device of its own. The kit's MOSFET model divides its outer fringe
capacitance by ng, so about 1,200 single-finger devices carried ng times the
fringe of the drawn transistors, and the tank read about 6 % lower than the
same netlist with its fingers joined (4.672 against 4.974 GHz in a 5 ns
reference run at slow). That run also took 33 s against 3.9 s. layout/merge_fingers.py now joins
fingers with the same terminals and length into one device of ng fingers,
summing widths and junction areas, and every bench simulates that netlist.

**Pad MIM tab on a strap row.** With the 44 um node MIM the pad MIM moved up,
and its bottom plate tab ran 0.20 um from a Metal5 strap of the decoupling
plate (M5.b). The tab now sits midway between two straps.

**Limiter end beyond reach of a tie.** The outp limiter is 20.7 um long, and
its outer end reached 22.7 um from the nearest substrate tie (the pair's ring
and the bottom tap row), beyond the 20 um that LU.b allows from every part of
N+ active outside NWell. The kit's deck flags only an active area that lies
wholly beyond the grown ties, so it passed. A ptap strip now runs under each
limiter, 1.5 um below its active area, on the vss strap, and no part of the
limiter is more than 5.5 um from it.

6. Loop benches
---------------

**Supply current of the wrong sign.** With d_cosim's bridges in the deck,
i(vdd) read +8.7 mA where a sense source in series read 8.8 mA into the
circuit. pll_core's supply is read through its own sense source (vsense).

**Logic bridges on the core's outputs.** With the adc_bridges of the
co-simulated logic straight on pll_core's outputs, the supply sense read about
20 mA flowing back into the supply, in the behavioural and the transistor
loop alike; with the same bridges on dummy nodes it read the circuit's own
current. The logic's input pins are kit buffers on the bench's supply, which
is also the load that the synthesised logic will present.

**DCO drift after a short start.** The logic's bridges show the codes only
from the first event, so the operating point has every coarse bit closed, and
an open bit's plates charge through 80 kohm onto its MIM (up to 32 ns). The
ten-cycle run, started one control clock after the restart, saw the DCO drift
14 MHz. The loop benches start the coarse plates, line buffers and switch
gates at their preset levels, which leaves about 4 MHz of slower settling over
the first 50 ns, and the ten-cycle step is applied early so that this drift
works against the correction figure. The plate bias of the larger coarse bits
wants a lower resistance.

**Repeated time points.** ngspice writes a breakpoint twice, so a reader that
demands strictly rising time refused real waveforms. The reader keeps the later
row of a repeated time and still refuses time that goes back.

**Restart latency taken from an early fb edge.** Before the first falling
reference edge the restart flop holds its power-up state, so fb toggles once,
and the first fb edge of the run is not the restart's. The latency is taken
from the first fb edge after div_rst falls.

**Restart on the rising reference edge.** fb's first rise comes eight 2.5 GHz
edges after the release, half a reference period, so a release on the rising
edge puts fb half a period off. The restart flop is clocked by the falling
edge.

**Kit cells of the level above missing.** signoff's cell netlist holds only
the standard cells that the listed cells use, so pll_core's own buffers and
flops were unknown. The command benches include the kit's standard-cell
netlist after the cells, and ngspice keeps the first definition.

**Acquisition windows too long for the bench.** With 16-decision windows and a
sum limit of 4 the acquisition limit cycle passed two windows only 40 cycles
after it had settled. The bench runs 8-decision windows.

**Swing bench slow.** A buffer on every line and every node saved took 3.3 s
per simulated ns. Static lines share a buffer per bus and level, and only the
probes are saved.

**trim_done read too early.** trim_done rises about 0.3 ns after its reference
edge, so the check needs 1 ns of margin.

**Swing bench stopped before its window.** A brace expression inside the
bench's stop condition is not expanded in .control, so the run stopped 4 ns
after trim_done, before the settle and the window. The threshold is written as
a number, with a 4 ns RC on trim_done.

**Model bench read steps the DCO does not have.** Read in 2.5 ns windows after
30 ns, the carry at fine 16 came out at 0.165 MHz and the prop step at
0.112 MHz, where 10 ns windows after 60 ns read 0.046 and 0.203 MHz. The wrong
steps had given a 2 ps limit cycle, -37.9 dBc spurs and starts that never
locked. The apparent ripple of about 0.04 MHz near 14 ns came from the bench's
own frequency estimate. A straight line between 8 ps samples misplaces each
crossing by up to about 23 fs, the error beats with the step grid, and short
windows read the beat as a ripple (0.06 to 0.09 MHz peak to peak on a held
DCO). Crossings from a quintic through six samples read 0.006 to 0.009 MHz on
the same waveform. The bench now reads its windows that way, 2.5 ns after 8 ns
settles, which agree with 10 ns windows after 15 ns settles within 0.0032 MHz
(typical, no mismatch) and 0.0048 MHz (seed 1). With the settled reads the
worst carry over the seeds fell from 0.127 to 0.114 MHz at slow.

**Noisy starts never reached lock.** With detector and DCO noise the tracking
gear's lock tests failed on a run of more than 10 equal decisions and on an
integral span over 1 sub LSB, because the DCO's random walk at the phase-noise
row's limit is larger per cycle than the tracking prop unit. Cold start read
38.6 us at typical and some starts at slow and fast never locked (model bench).
run_limit now resets to 16 and span_trk to 2, which the model locks within
27.1 to 28.75 us with no false lock, and held offsets still never lock
(logic bench).

**Ten-cycle start off lock by the dividers' own load.** A survey with the
dividers held in reset read the DCO 1.85 MHz above its running frequency, so fb
fell behind about 1.9 ps a cycle and the +30 ps step read -15.8 ps of
correction. The survey now runs just after the divider release, in the same
ngspice session as the ten cycles.

**Fit code off the loaded DCO.** The fit's nearest code puts the loaded DCO
5.27 MHz above 5 GHz at typical, which would be a 5 MHz ramp in the ten cycles.
The ten-cycle runs lock their reference to the surveyed DCO (156.415 MHz at
typical), which leaves the loop's gains unchanged.

**Model agreement spoilt by the start's drift.** Compared sign by sign, the
model missed the ten-cycle runs by 25.5 % at typical, 36.1 % at slow and 22.0 %
at fast (loop bench, schematic, clean-clone sign-off run). The transistors
corrected the -30 ps step 1.7 to 4 ps more than the +30 ps step, while the
model corrected both alike. Read from that run's traces, the DCO's frequency,
less what its codes and prop units give by the fit's steps, falls by about
0.14 MHz over the ten cycles in both runs alike (typical), because the DCO
starts from its operating point only 8.5 ns before the divider release and is
still settling, and the divider delay grows by about 0.17 ps a cycle in the
first cycles after the release. That drift is common to the pair and adds to
one step's correction and takes from the other's. The row now compares the
pair's odd part, (plus - minus) / 2, with the model's, which removes what both
runs share. With the faster-settling DCO of section 5, the clean-clone sign-off run
reads 1.1 %, 8.7 % and 5.5 % at typical, slow and fast (loop bench,
schematic). The even part is printed beside it (loop.pair_drift_ps, 1.0 to
1.8 ps in ten cycles, against at most 0.02 ps in the model), and so are the
per-sign gaps (7.3 % to 31.3 %). The correction row still takes the smaller of the two
corrections, drift and all.

**Detector offset search reloaded the models.** A reset before every trial
reloaded the kit, and a single-edge trial could start with the latch late. The
fb edge is moved by alter, and the latch is held early by .ic and checked
before each edge.

**Whole lock run without its logic.** make lock ran its whole bound of 300
reference cycles twice and never reached tracking. In both runs div_rst
stayed low, the release measure found no falling edge, and every later pause
failed. The lock bench compiled the logic into its own folder but ran ngspice
in the folder of its last survey, so d_cosim could not open the logic ("Unable
to open input file") and the core ran with its logic lines undriven. Each run
cost about 2.2 CPU-hours before the bench read the failure. The bench now
returns to its own folder after the surveys, and every loop run refuses to
start when the logic is not in its run folder.

**Whole lock run never shifted.** On the mended bench the logic ran, div_rst
fell and the loop settled from a 25.9 ps start, its phase within about 1 to
3 ps of the detector's zero and its code between 249 and 252 from about cycle
80 (make lock, typical, schematic). The lock detector still never shifted to
the tracking gear in the 300-cycle bound, where the behavioural settling run
shifts at cycle 166 with the same registers. The code moves one sub step
every control clock in a pattern of eight clocks, so the window's sum, run
and span tests read from the code alone should pass. The run saved no
decisions, Johnson states or slip flag, so the failing test is not known. The
bench now saves them. Not fixed.

7. Block benches
----------------

**Bench reads past the end of its run.** The bbpd offset search read dec past
the end of a 12.2 ns run, and the clkbuf amplitude sweep lost its whole run to
one failed crossing measure. The runs now cover 12.8 ns, and the sweep
integrates the time above vdd/2.

**ngspice control syntax.** A `>` inside a `let` is taken as a redirection.
The control code uses gt and lt.

**Decision flops made acquisition ring (pll_ctrl).** Registering dec and
dec_d at pll_ctrl's inputs adds a control clock to the integral path, and at
ki_acq 8 K_I (D + 2) rose to 1.09 and 1.11 of the acquisition prop half-step
at typical and fast. The acquisition gear rang, its windows failed the span
and run tests for thousands of cycles, and the model's cold start rose to
33.7 us at typical. ki_acq resets to 4, run_limit to 40 (at -100 dBc/Hz 66 %
of noisy tracking windows held a run above 16), and the coarse band-search
trials count a quarter of count_len with three fine steps in place of five.
The cold start reads 22.35, 23.99 and 22.35 us at typical, slow and fast
(model bench, clean-clone sign-off run).

**The lock bench never shifted.** The transistor loop's acquisition limit
cycle moves the code one sub LSB on every control clock in a 10-clock pattern,
so 16-clock windows sum 0 and plus or minus 4, and a sum limit of 2 never
passed two in a row. The loop benches run sum_limit 4 and lol_limit 20, and
at the shift the integral takes the last window's mean code plus the preload,
because the acquisition code dithers by up to 1.5 sub LSB. make lock then
shifted at cycle 166 and locked at 232.

**Ten-cycle drift from creeping plates (loop bench).** A hold of 53 ns before
the dividers' release removed a tenth of the drift both runs share, for 27 %
more CPU, because the open coarse-bit plates settle with a time constant near
60 ns. The runs now start 22 coupled nodes from a settled 200 ns run
(doc/attempts/pair_drift.rst).

**Divider count window on an edge (div16 bench).** At slow, 5.49 GHz and the
lowest swing the clock-to-fb delay (364.8 ps) equalled one input period
(364.3 ps), so the counting window's ends fell on either side of input edges
and read a ratio of 15 with no sequence error. The window opens and closes half
an input cycle earlier.

8. Sign-off runs
----------------

**CI failed on time with no row named.** A commit that changed no figure
failed CI's sign-off run after 56 minutes with the spec check failed, and the
tail that CI printed held only the notes after it. A clean-clone rerun on this
machine passed, but the swing bench's calibration at fast finished 27.5
minutes into its 28-minute ngspice limit, the model bench took 26.4 minutes at
typical and the loop bench 23.7. signoff ran a bench on every core and the
benches' own pools made about 18 ngspice runs on 8 cores, so every run took
about twice its CPU time alone, and four benches let ngspice start a second
thread. signoff now runs half as many benches as cores, each with a pool of
two, and every run sets one thread.

**Ten-cycle figures move with the step.** A maximum step of 8 ps would have
cut the loop bench's CPU time by a third, but at slow the model agreement read
39.3 % against 8.6 % at 4 ps, because the coarser step reads the tank about
20 MHz low and the bench picks a band one higher. At 6 ps it read 15.0 %, so
the figures are not settled even between 4 and 6 ps. The runs stay at 4 ps.
No run at a smaller step has finished, so how far the 4 ps figures are from
settled is not known.

**Pools on their own cores.** Each bench sized its pool from its share of the
cores, so a bench that ran alone, as in the fault stage, used two of eight:
the prop unit fault's model bench took 30 of CI's 69 minutes. Every ngspice
run of a command bench now takes one of nproc slots shared by the whole
sign-off run, held by flock, and its time-out follows the bench's minutes.

**A bench on every core ran the loop past its limit (sign-off run).** With
the shared slots, signoff ran at -j 8 on 8 cores, so every bench started at
once and each bench's minutes ran while its runs waited for slots. The loop
bench's fit, settled start and ten-cycle runs follow one another, and at slow
and fast its ten-cycle runs were stopped two minutes before the bench's
30-minute limit (clean-clone .ci/run, load about 13). signoff now keeps half as
many benches going as there are cores, and the loop bench's runs are served as
if its limit were 15 minutes nearer.

**Loop and swing benches past their limit on a slower machine (sign-off
run).** On a machine that ran the loop bench's settled-start deck in 530
CPU-s, against 457 s in the clean-clone run before it, the loop bench's
ten-cycle runs at every corner and the swing bench's knee selection at fast
were stopped two minutes before the 30-minute limit, and the whole run took
123.5 minutes. The loop bench's fit now runs each carry code's DCO steps in a
run of its own, side by side, and its settled start takes an 8 ps step, as it
reads levels only. The swing bench's co-simulated decks take a fixed 10 ps
step at trtol 20, because at trtol 7 the truncation test rejected a fifth of
their timepoints. The prop unit fault is judged on the dco bench's prop spread
row instead of rerunning the model bench at three corners.
