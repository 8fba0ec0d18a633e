* ============================================================================
* div16_tspc.sp   TSPC Johnson divide-by-16 with CML input
* ============================================================================

.subckt div16_tspc inp inn rst fb fbb state0 state1 state2 state3 state4 state5
+ state6 state7 vdd vss

* ----------------------------------------------------------------------------
* CML to CMOS input stage
* ----------------------------------------------------------------------------
* DC-coupled, so the level div2_cml holds in reset is a defined clock level
* and its first edge after release is the first counted edge. An AC-coupled
* slicer would carry the reset level's offset into the first cycles.
* Self-biased: the rppd tail sets about 0.5 mA from the 1.0 V input CM.
XMI1    dio    inp     tail   vss sg13_lv_nmos w=6u    l=0.13u ng=3  ad=1.2p   as=1.2p   pd=9.2u   ps=9.2u
XMI2    amp    inn     tail   vss sg13_lv_nmos w=6u    l=0.13u ng=3  ad=1.2p   as=1.2p   pd=9.2u   ps=9.2u
XMP1    dio    dio     vdd    vdd sg13_lv_pmos w=8u    l=0.13u ng=4  ad=1.2p   as=1.8p   pd=9.2u   ps=13.8u
XMP2    amp    dio     vdd    vdd sg13_lv_pmos w=8u    l=0.13u ng=4  ad=1.2p   as=1.8p   pd=9.2u   ps=13.8u
XRT     tail   vss     vss rppd w=1.5u l=3u b=0

* first clock inverter, amp swings from about 0.2 V to vdd
XMA1    ckb    amp     vdd    vdd sg13_lv_pmos w=4u    l=0.13u ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XMA2    ckb    amp     vss    vss sg13_lv_nmos w=2u    l=0.13u ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u

* clock driver, 8 flops of 4.9u clocked gate each
XMK1    clk    ckb     vdd    vdd sg13_lv_pmos w=12u   l=0.13u ng=4  ad=1.8p   as=2.7p   pd=13.2u  ps=19.8u
XMK2    clk    ckb     vss    vss sg13_lv_nmos w=6u    l=0.13u ng=2  ad=0.9p   as=1.8p   pd=6.6u   ps=13.2u

* ----------------------------------------------------------------------------
* Reset buffer
* ----------------------------------------------------------------------------
XMR1    rstb   rst     vdd    vdd sg13_lv_pmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMR2    rstb   rst     vss    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XMR3    rsti   rstb    vdd    vdd sg13_lv_pmos w=4u    l=0.13u ng=2  ad=0.6p   as=1.2p   pd=4.6u   ps=9.2u
XMR4    rsti   rstb    vss    vss sg13_lv_nmos w=2u    l=0.13u ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u

* ----------------------------------------------------------------------------
* Johnson counter, stages 0 to 7
* ----------------------------------------------------------------------------
* Each stage is a positive-edge TSPC flop whose output qbK is the inverted
* state. Reset discharges bK and cuts its precharge, so qbK is held high
* statically whatever the clock does.

* Stage 0 takes qb7 straight, because the flop inverts and the Johnson
* feedback wants not state7. Two more inverters on that path, behind the fb
* drivers' load on qb7, missed the set-up of stage 0 at slow with the high
* end of the swing range (state7 held one cycle long).

* stage 0
XM001   p0     qb7     vdd    vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XM002   a0     clk     p0     vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1  ad=0.408p as=0.408p pd=3.08u  ps=3.08u
XM003   a0     qb7     vss    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XM004   pc0    rsti    vdd    vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XM005   b0     clk     pc0    vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XM006   b0     a0      e0     vss sg13_lv_nmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XM007   e0     clk     vss    vss sg13_lv_nmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XM008   b0     rsti    vss    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XM009   qb0    b0      vdd    vdd sg13_lv_pmos w=2u    l=0.13u ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XM010   qb0    clk     g0     vss sg13_lv_nmos w=1.2u  l=0.13u ng=1  ad=0.408p as=0.408p pd=3.08u  ps=3.08u
XM011   g0     b0      vss    vss sg13_lv_nmos w=1.2u  l=0.13u ng=1  ad=0.408p as=0.408p pd=3.08u  ps=3.08u
XM012   q0     qb0     vdd    vdd sg13_lv_pmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XM013   q0     qb0     vss    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XM014   state0 qb0     vdd    vdd sg13_lv_pmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XM015   state0 qb0     vss    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u

* stage 1
XM101   p1     q0      vdd    vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XM102   a1     clk     p1     vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1  ad=0.408p as=0.408p pd=3.08u  ps=3.08u
XM103   a1     q0      vss    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XM104   pc1    rsti    vdd    vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XM105   b1     clk     pc1    vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XM106   b1     a1      e1     vss sg13_lv_nmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XM107   e1     clk     vss    vss sg13_lv_nmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XM108   b1     rsti    vss    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XM109   qb1    b1      vdd    vdd sg13_lv_pmos w=2u    l=0.13u ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XM110   qb1    clk     g1     vss sg13_lv_nmos w=1.2u  l=0.13u ng=1  ad=0.408p as=0.408p pd=3.08u  ps=3.08u
XM111   g1     b1      vss    vss sg13_lv_nmos w=1.2u  l=0.13u ng=1  ad=0.408p as=0.408p pd=3.08u  ps=3.08u
XM112   q1     qb1     vdd    vdd sg13_lv_pmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XM113   q1     qb1     vss    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XM114   state1 qb1     vdd    vdd sg13_lv_pmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XM115   state1 qb1     vss    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u

* stage 2
XM201   p2     q1      vdd    vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XM202   a2     clk     p2     vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1  ad=0.408p as=0.408p pd=3.08u  ps=3.08u
XM203   a2     q1      vss    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XM204   pc2    rsti    vdd    vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XM205   b2     clk     pc2    vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XM206   b2     a2      e2     vss sg13_lv_nmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XM207   e2     clk     vss    vss sg13_lv_nmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XM208   b2     rsti    vss    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XM209   qb2    b2      vdd    vdd sg13_lv_pmos w=2u    l=0.13u ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XM210   qb2    clk     g2     vss sg13_lv_nmos w=1.2u  l=0.13u ng=1  ad=0.408p as=0.408p pd=3.08u  ps=3.08u
XM211   g2     b2      vss    vss sg13_lv_nmos w=1.2u  l=0.13u ng=1  ad=0.408p as=0.408p pd=3.08u  ps=3.08u
XM212   q2     qb2     vdd    vdd sg13_lv_pmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XM213   q2     qb2     vss    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XM214   state2 qb2     vdd    vdd sg13_lv_pmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XM215   state2 qb2     vss    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u

* stage 3
XM301   p3     q2      vdd    vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XM302   a3     clk     p3     vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1  ad=0.408p as=0.408p pd=3.08u  ps=3.08u
XM303   a3     q2      vss    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XM304   pc3    rsti    vdd    vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XM305   b3     clk     pc3    vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XM306   b3     a3      e3     vss sg13_lv_nmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XM307   e3     clk     vss    vss sg13_lv_nmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XM308   b3     rsti    vss    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XM309   qb3    b3      vdd    vdd sg13_lv_pmos w=2u    l=0.13u ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XM310   qb3    clk     g3     vss sg13_lv_nmos w=1.2u  l=0.13u ng=1  ad=0.408p as=0.408p pd=3.08u  ps=3.08u
XM311   g3     b3      vss    vss sg13_lv_nmos w=1.2u  l=0.13u ng=1  ad=0.408p as=0.408p pd=3.08u  ps=3.08u
XM312   q3     qb3     vdd    vdd sg13_lv_pmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XM313   q3     qb3     vss    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XM314   state3 qb3     vdd    vdd sg13_lv_pmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XM315   state3 qb3     vss    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u

* stage 4
XM401   p4     q3      vdd    vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XM402   a4     clk     p4     vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1  ad=0.408p as=0.408p pd=3.08u  ps=3.08u
XM403   a4     q3      vss    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XM404   pc4    rsti    vdd    vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XM405   b4     clk     pc4    vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XM406   b4     a4      e4     vss sg13_lv_nmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XM407   e4     clk     vss    vss sg13_lv_nmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XM408   b4     rsti    vss    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XM409   qb4    b4      vdd    vdd sg13_lv_pmos w=2u    l=0.13u ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XM410   qb4    clk     g4     vss sg13_lv_nmos w=1.2u  l=0.13u ng=1  ad=0.408p as=0.408p pd=3.08u  ps=3.08u
XM411   g4     b4      vss    vss sg13_lv_nmos w=1.2u  l=0.13u ng=1  ad=0.408p as=0.408p pd=3.08u  ps=3.08u
XM412   q4     qb4     vdd    vdd sg13_lv_pmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XM413   q4     qb4     vss    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XM414   state4 qb4     vdd    vdd sg13_lv_pmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XM415   state4 qb4     vss    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u

* stage 5
XM501   p5     q4      vdd    vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XM502   a5     clk     p5     vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1  ad=0.408p as=0.408p pd=3.08u  ps=3.08u
XM503   a5     q4      vss    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XM504   pc5    rsti    vdd    vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XM505   b5     clk     pc5    vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XM506   b5     a5      e5     vss sg13_lv_nmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XM507   e5     clk     vss    vss sg13_lv_nmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XM508   b5     rsti    vss    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XM509   qb5    b5      vdd    vdd sg13_lv_pmos w=2u    l=0.13u ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XM510   qb5    clk     g5     vss sg13_lv_nmos w=1.2u  l=0.13u ng=1  ad=0.408p as=0.408p pd=3.08u  ps=3.08u
XM511   g5     b5      vss    vss sg13_lv_nmos w=1.2u  l=0.13u ng=1  ad=0.408p as=0.408p pd=3.08u  ps=3.08u
XM512   q5     qb5     vdd    vdd sg13_lv_pmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XM513   q5     qb5     vss    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XM514   state5 qb5     vdd    vdd sg13_lv_pmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XM515   state5 qb5     vss    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u

* stage 6
XM601   p6     q5      vdd    vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XM602   a6     clk     p6     vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1  ad=0.408p as=0.408p pd=3.08u  ps=3.08u
XM603   a6     q5      vss    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XM604   pc6    rsti    vdd    vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XM605   b6     clk     pc6    vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XM606   b6     a6      e6     vss sg13_lv_nmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XM607   e6     clk     vss    vss sg13_lv_nmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XM608   b6     rsti    vss    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XM609   qb6    b6      vdd    vdd sg13_lv_pmos w=2u    l=0.13u ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XM610   qb6    clk     g6     vss sg13_lv_nmos w=1.2u  l=0.13u ng=1  ad=0.408p as=0.408p pd=3.08u  ps=3.08u
XM611   g6     b6      vss    vss sg13_lv_nmos w=1.2u  l=0.13u ng=1  ad=0.408p as=0.408p pd=3.08u  ps=3.08u
* q6 doubled to drive stage 7's doubled input
XM612   q6     qb6     vdd    vdd sg13_lv_pmos w=2u    l=0.13u ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XM613   q6     qb6     vss    vss sg13_lv_nmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XM614   state6 qb6     vdd    vdd sg13_lv_pmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XM615   state6 qb6     vss    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u

* stage 7, twice the others, because qb7 also drives stage 0, the fb
* drivers and its state buffer, and it charges only while clk is high.
* a7 is doubled with the rest: at the single size, b7 falling pulled the
* floating a7 down to 0.65 V through the wider XM706 gate, and at slow_cold
* state7 fell 377 ps after clk, later than the mid-cycle sample at 350 ps.
XM701   p7     q6      vdd    vdd sg13_lv_pmos w=3u    l=0.13u ng=2  ad=0.51p  as=1.02p  pd=3.68u  ps=7.36u
XM702   a7     clk     p7     vdd sg13_lv_pmos w=2.4u  l=0.13u ng=2  ad=0.408p as=0.816p pd=3.08u  ps=6.16u
XM703   a7     q6      vss    vss sg13_lv_nmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XM704   pc7    rsti    vdd    vdd sg13_lv_pmos w=3u    l=0.13u ng=2  ad=0.45p  as=0.9p   pd=3.6u   ps=7.2u
XM705   b7     clk     pc7    vdd sg13_lv_pmos w=3u    l=0.13u ng=2  ad=0.45p  as=0.9p   pd=3.6u   ps=7.2u
XM706   b7     a7      e7     vss sg13_lv_nmos w=2u    l=0.13u ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XM707   e7     clk     vss    vss sg13_lv_nmos w=2u    l=0.13u ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XM708   b7     rsti    vss    vss sg13_lv_nmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XM709   qb7    b7      vdd    vdd sg13_lv_pmos w=4u    l=0.13u ng=2  ad=0.6p   as=1.2p   pd=4.6u   ps=9.2u
XM710   qb7    clk     g7     vss sg13_lv_nmos w=2.4u  l=0.13u ng=2  ad=0.36p  as=0.72p  pd=3u     ps=6u
XM711   g7     b7      vss    vss sg13_lv_nmos w=2.4u  l=0.13u ng=2  ad=0.36p  as=0.72p  pd=3u     ps=6u
XM714   state7 qb7     vdd    vdd sg13_lv_pmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XM715   state7 qb7     vss    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u

* ----------------------------------------------------------------------------
* fb and fbb drivers
* ----------------------------------------------------------------------------
* fb is state7, so its first rising edge follows the 8th input edge after
* release, half a reference period at 2.5 GHz.
* Both drivers start at qb7, with no q7 inverter in the way. The pass gate
* on the fb side stands in for the fbb side's first inverter, and the
* weak cross-coupled pair pulls the two crossings together. XMB1 and XMB2
* are 1.35 times the pass gate, because at equal widths fbb crossed fb 3.5
* to 5.9 ps late and put the detector's zero there.
XMB1    fbbi   qb7     vdd    vdd sg13_lv_pmos w=2.02u l=0.13u ng=1  ad=0.687p as=0.687p pd=4.72u  ps=4.72u
XMB2    fbbi   qb7     vss    vss sg13_lv_nmos w=1.01u l=0.13u ng=1  ad=0.343p as=0.343p pd=2.7u   ps=2.7u
XMB3    qb7    vdd     fbi    vss sg13_lv_nmos w=0.75u l=0.13u ng=1  ad=0.255p as=0.255p pd=2.18u  ps=2.18u
XMB4    qb7    vss     fbi    vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XMB5    fbi    fbbi    vdd    vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMB6    fbi    fbbi    vss    vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMB7    fbbi   fbi     vdd    vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMB8    fbbi   fbi     vss    vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMB9    fb     fbi     vdd    vdd sg13_lv_pmos w=3u    l=0.13u ng=2  ad=0.45p  as=0.9p   pd=3.6u   ps=7.2u
XMB10   fb     fbi     vss    vss sg13_lv_nmos w=1.5u  l=0.13u ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XMB11   fbb    fbbi    vdd    vdd sg13_lv_pmos w=3u    l=0.13u ng=2  ad=0.45p  as=0.9p   pd=3.6u   ps=7.2u
XMB12   fbb    fbbi    vss    vss sg13_lv_nmos w=1.5u  l=0.13u ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
cw_clk   clk    vss 12f
cw_amp   amp    vss 1f
cw_ckb   ckb    vss 2f
cw_rsti  rsti   vss 8f
cw_fbi   fbi    vss 1f
cw_fbbi  fbbi   vss 1f

.ends div16_tspc
