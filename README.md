# hacpll

hacpll is a 5.0 GHz bang-bang digital PLL for the forwarded clock of a die-to-die link on IHP SG13G2 at 1.2 V. It multiplies a 156.25 MHz reference by 32 with an NMOS-only LC DCO, a CML divide-by-2 and a synchronous TSPC Johnson divide-by-16. A StrongARM detector drives the proportional varactor units directly, and synthesised logic at 78.125 MHz holds the integral path, the gears, the lock detector and the amplitude trim. The DCO tail sits at the amplitude plateau: at every start a 6-step SAR in the logic trims the tail DAC against a peak detector and clocked comparator on the tank, so the swing equals its register setting at every corner.

The first loop is built: every analog block is a first-cut transistor schematic, the logic is SystemVerilog co-simulated in Icarus through ngspice's d_cosim, and the loop locks at the typical corner. Nothing is drawn yet, so every figure below is from schematics (with junction areas and estimated wire loads) or from behavioural models fitted to them.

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
| dco_core | `circuits/dco_core.sp` | cross-coupled NMOS pair, 6-bit tail DAC switched below the tank outside its filtered mirror gate, 5-bit MIM coarse bank, 32 fine cells, 4-bit sub bank and 4 prop units as varactor and MIM structures |
| div2_cml | `circuits/div2_cml.sp` | two CML latches, AC-coupled clock pair, reset |
| div16_tspc | `circuits/div16_tspc.sp` | CML-to-CMOS input stage, 8-stage TSPC Johnson counter, reset, fb/fbb and buffered state |
| bbpd | `circuits/bbpd.sp` | StrongARM, NOR latch, retiming flops on the falling reference edge |
| bias | `circuits/bias.sp` | constant-gm reference with start-up and enable, 50, 50 and 20 uA outputs |
| peakdet | `circuits/peakdet.sp` | AC-coupled peak detector with replica, 8-level rppd ladder, clocked comparator |
| clkbuf | `circuits/clkbuf.sp` | AC-coupled self-biased CML-to-CMOS buffer into 50 fF |
| pll_ctrl | `rtl/*.sv` | integral path, gears, lock detector, amplitude trim, start wait and manual presets |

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
make lock      # the main job: the whole transistor loop at typical, trimmed, preset and locked
.ci/run        # installs the Python packages, then make test
```

`make test` builds the behavioural DCO (OpenVAF) and the co-simulated logic (Icarus), runs the measurement, behavioural, logic and co-simulation tests, and then `signoff run` on each configuration in `signoff/`. While designing, `make bench-NAME CORNER=typical` runs one bench (NAME is div2, div16, bbpd, bias, peakdet, clkbuf, dco, swing, loop or rtl).

The project needs these tools of the machine: `signoff` (the project's sign-off; only its last line SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is on the pending list), ngspice 45 with d_cosim and OpenVAF's OSDI, Icarus Verilog 13, OpenVAF, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3.11 with numpy 2.4.6, matplotlib 3.10.0 and pytest 8.3.4 (installed by `.ci/run`).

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

The registers are inputs of pll_ctrl; the co-simulation wrapper `rtl/pll_cosim.sv` ties them to parameters with these reset values. The APB register block comes later.

| register | reset | meaning |
|---|---|---|
| manual | 1 | start from the presets (band search comes later) |
| start_gear | 0 | 0 acquisition, 1 tracking |
| preset_coarse, preset_fine, preset_sub, preset_tail | 16, 16, 0, 32 | preset codes, shown on the code lines in reset |
| trim_enable | 1 | run the amplitude trim before the loop |
| start_wait | 80 | control clocks for bias and DCO start (1.02 us) |
| amp_target | 7 | swing level, nearest the typical knee |
| trim_step | 20 | control clocks a SAR step (2 at least) |
| win_len | 128 | control clocks a lock window |
| ki_acq, ki_trk | 8, 1 | integral step per decision, 1/16 sub LSB |
| shift_preload | 38 | integral preload at the shift, 1/16 sub LSB |
| sum_limit, run_limit | 16, 10 | window decision sum and longest run of equal decisions |
| span_acq, span_trk | 3, 1 | integral span a window, sub LSB, per gear |
| lol_limit | 64 | window sum that is loss of lock |

## 5. Documents

`doc/design_review.rst` holds the review findings of the plan and what covers each; `doc/failures.rst` holds the design failures met on the way, with cause and fix.
