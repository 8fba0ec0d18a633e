# hacpll

hacpll is a 5.0 GHz bang-bang digital PLL for the forwarded clock of a die-to-die link on IHP SG13G2 at 1.2 V. It multiplies a 156.25 MHz reference by 32 with an NMOS-only LC DCO, a CML divide-by-2 and a synchronous TSPC Johnson divide-by-16. A StrongARM detector drives the proportional varactor units directly, and synthesised logic at 78.125 MHz holds the integral path, the gears, the lock detector and the amplitude trim. The DCO tail sits at the amplitude plateau: at every start a 6-step SAR in the logic trims the tail DAC against a peak detector and clocked comparator on the tank, so the swing equals its register setting at every corner.

Every analog block is a transistor schematic on the kit's sg13_lv devices, MIM capacitors and rppd resistors, with junction areas and estimated wire loads. The logic is SystemVerilog, co-simulated in Icarus through ngspice's d_cosim, and the loop's behaviour over many cycles comes from a z-domain model fed by the block benches at each corner. Nothing is drawn yet, so every figure below is from schematics or from the model.

## 1. Block diagram

```
 ref_in ─► refbuf ─┬─────────────► bbpd ─► dec ─┬─► prop gates x4 ──────────────┐
 156.25 MHz        │                 ▲ fb       ├─► dec_d flop (falling ref)    │ prop[3:0]
                   ├─► /2 flop ─► clk_ctrl      │                               ▼
                   └─► restart flop (falling)   └──► pll_ctrl (SystemVerilog) ─► coarse fine sub tail
                              │ div_rst              integral path, gears,       │ code line buffers
                              ▼                      lock detector, trim SAR     ▼
   coil ══ dco_core outp/outn ──► div2_cml ──► div16_tspc ──► fb, fbb, state[7:0]
              │ ▲ ibias           ▲ ibias
              │ └── bias ─────────┘──► peakdet ─► amp_hi
              └──► clkbuf ─► clk_out, 5.0 GHz into 50 fF
```

Each block is one hand-written subcircuit in `circuits/`; `circuits/pll_core.sp` is the level above, with the kit's standard cells for the glue.

| block | file | function |
|---|---|---|
| coil | `circuits/coil.sp` | centre-tapped coil, pi model, L_diff 1.2 nH, Q 12, 11, 10 at -40, 25, 125 C |
| dco_core | `circuits/dco_core.sp` | cross-coupled NMOS pair, amplitude limiter that sets the plateau knee near 0.95 V of differential peak, 6-bit tail DAC switched below the tank outside its filtered low-overdrive mirror gate, 5-bit MIM coarse bank, 32 fine cells, 4-bit sub bank and 4 prop units on the fine node of their side |
| div2_cml | `circuits/div2_cml.sp` | two CML latches, AC-coupled clock pair, reset |
| div16_tspc | `circuits/div16_tspc.sp` | CML-to-CMOS input stage, 8-stage TSPC Johnson counter, reset, fb/fbb and buffered state |
| bbpd | `circuits/bbpd.sp` | ref and fb racing into one StrongARM through identical buffers, NOR latch, retiming flops |
| bias | `circuits/bias.sp` | constant-gm reference with start-up and enable, 50, 50 and 20 uA outputs |
| peakdet | `circuits/peakdet.sp` | AC-coupled peak detector with replica, 8-level rppd ladder, clocked comparator |
| clkbuf | `circuits/clkbuf.sp` | AC-coupled gain pair, differential-to-single-ended stage and CMOS driver with duty loop, into 50 fF |
| pll_ctrl | `rtl/*.sv` | start-up sequencer, amplitude trim with knee selection, band search, integral path, gears, lock detector, APB3 registers |

## 2. Results

The table gives each figure of the specification and of the project's own block rows, with the run that made it. Status follows the last `signoff run signoff/hacpll.toml`; every open row is listed with its reason in `signoff/pending`.

RESULTS_TABLE

The whole transistor lock at typical (`make lock`) is longer than the 30-minute run limit of a sign-off run: pll_core on transistors with the logic co-simulated ran at 5.1 s per simulated nanosecond at a 4 ps maximum step (241 ns in 20.4 minutes), and a preset start needs about 120 reference cycles (0.8 us) to pass the shift and hold 16 cycles in tracking. The lock rows therefore stay open, and the loop bench stands as the evidence of lock at each corner with two runs: the settling run, with the Verilog-A DCO and XSPICE dividers fitted to the DCO's own steps at that corner and the BBPD, glue and logic as in the loop, from a preset code and a phase error through the shift to the hold; and ten reference cycles on transistors, trimmed by the amplitude SAR, started in lock in the acquisition gear with fb stepped 30 ps early.

The loop was closed first on the behavioural DCO and dividers with the BBPD on transistors, and then run whole on transistors. The intermediate runs with one block swapped at a time were not made.

![settling run](doc/settle_transient.png)

LOCK_PLOT

## 3. Running it

Two commands on a fresh machine, from a clone:

```
.ci/run        # installs the Python packages, then make test, which ends in the sign-off run
make lock      # the whole transistor loop at typical, outside CI, 2 to 3 hours on one core
```

`make test` builds the behavioural DCO (OpenVAF) and the co-simulated logic (Icarus), runs the measurement, model, behavioural, RTL and co-simulation tests, and then `signoff run` on each configuration in `signoff/`. While designing, `make bench-NAME CORNER=typical` runs one bench (NAME is div2, div16, bbpd, bias, peakdet, clkbuf, dco, swing, pn, model, loop, logic or rtl). `make crossings` runs each block's shortest bench at the corner crossings, and `make test-logic` and `make synth-logic` run the logic bench and a Yosys synthesis of pll_ctrl on their own.

The project needs these tools of the machine: `signoff` (the project's sign-off; only its last line SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is on the pending list), ngspice 45 with d_cosim and OpenVAF's OSDI, Icarus Verilog 13, OpenVAF, Yosys with read_slang, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3.11 with numpy 2.4.6, matplotlib 3.10.0, pytest 8.3.4 and cocotb 2.1.0 (installed by `.ci/run`).

RUN_TIMES

## 4. Interfaces

### 4.1 pll_core ports

The level above takes the reference and the logic's lines and gives the clock and the logic's inputs.

| port | direction | meaning |
|---|---|---|
| ref_in | in | 156.25 MHz reference |
| en | in | bias enable |
| coarse_in[4:0], fine_in[31:0], sub_in[3:0], tail_in[5:0] | in | codes from the logic, buffered to dco_core |
| prop_en[3:0] | in | prop unit enables; prop[i] = dec and prop_en[i] |
| amp_target[2:0] | in | peak detector level, 0.45 V + 0.10 V x code differential peak |
| div_rst_req | in | divider restart request, released on the falling reference edge |
| clk_ctrl | out | 78.125 MHz control clock |
| dec, dec_d | out | decision (1 = fb late) and the previous decision |
| amp_hi | out | swing above the target level |
| state[7:0] | out | Johnson state of the divide-by-16 |
| ref, fb, outp, outn | out | buffered reference, feedback clock, tank nodes |
| clk_out | out | 5.0 GHz CMOS clock |

### 4.2 Registers

pll_ctrl holds its registers in an APB3 slave (`rtl/apb_regs.sv`, 32-bit words, pclk is the control clock, no wait states). A write to a read-only or unmapped word, or a read of an unmapped word, answers with pslverr. The reset values below are the product's; the co-simulation wrapper `rtl/pll_cosim.sv` takes the same values as parameters.

| address | word | bits | field | reset | meaning |
|---|---|---|---|---|---|
| 0x00 | CTRL | 0 | manual | 0 | 1 starts from the presets in the chosen gear, with no band search |
| | | 1 | start_gear | 0 | manual start gear, 0 acquisition, 1 tracking |
| | | 2 | trim_enable | 1 | run the amplitude trim before the band search |
| | | 3 | knee_enable | 1 | select amp_target at the plateau knee |
| | | 4 | lol_search | 1 | after loss of lock, search the band again |
| | | 8 | restart | 0 | write 1 to restart the sequencer (reads 0) |
| 0x04 | PRESET | 4:0, 13:8, 19:16, 29:24 | preset_coarse, preset_fine, preset_sub, preset_tail | 16, 16, 0, 32 | codes in reset and in a manual start |
| 0x08 | TRIM | 7:0 | start_wait | 80 | control clocks for bias and DCO start (1.02 us) |
| | | 15:8 | trim_step | 3 | control clocks a trim SAR trial (38.4 ns) |
| | | 18:16 | amp_target | 7 | swing level, 0.45 V + 0.10 V x code differential peak |
| 0x0C | SEARCH | 7:0 | count_len | 64 | control clocks a band-search count |
| | | 15:8 | count_gap | 2 | control clocks from a code change to its count |
| | | 21:16 | fine_offset | 0 | signed fine start offset from mid-scale after the search |
| 0x10 | GAIN | 7:0, 15:8 | ki_acq, ki_trk | 8, 1 | integral step a decision, 1/16 sub LSB |
| | | 23:16 | shift_preload | 38 | integral preload at the shift, 1/16 sub LSB |
| 0x14 | WINDOW | 8:0 | win_len | 128 | control clocks a lock window |
| | | 21:16 | run_limit | 16 | longest run of equal decisions in a window |
| 0x18 | LIMIT | 9:0 | sum_limit | 16 | window decision sum for lock |
| | | 25:16 | lol_limit | 64 | window decision sum that is loss of lock |
| 0x1C | SPAN | 7:0, 15:8 | span_acq, span_trk | 3, 2 | integral span a window, sub LSB, per gear |
| 0x20 | STATUS | 0 to 6 | locked, tracking, lol, no_band, trim_done, knee_found, search_busy | 0 | status; write 1 to bit 2 clears lol |
| | | 10:8, 14:12, 15 | target, phase, div_rst | | selected amp_target, sequencer phase, divider restart |
| 0x24 | CODES | 4:0, 13:8, 19:16, 23:20, 29:24 | coarse, fine, sub, prop_en, tail | | codes on the lines to dco_core (read only) |
| 0x28 | BAND | 4:0, 15:8 | band, residual | | band found and its last count residual (read only) |

The sequencer's phases are LOAD (0), WAIT (1), TRIM (2), SEARCH (3), RESTART (4), RUN (5) and HALT (6). HALT is entered when the band search finds no band; no_band is then set, the codes sit at mid-scale and the prop units are parked.

## 5. Documents

`doc/design_review.rst` holds the review findings of the plan and what covers each; `doc/failures.rst` holds the design failures met on the way, with cause and fix.
