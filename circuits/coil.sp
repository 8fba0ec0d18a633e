* ============================================================================
* coil.sp   centre-tapped DCO coil, pi model
* ============================================================================
* The coil has no substrate pin, so its substrate capacitance returns to the
* global ground. Winding loss is a series resistance in each half that follows
* the simulation temperature: Q = 12, 11 and 10 at -40, 25 and 125 C at 5 GHz
* (1/Q fitted as a quadratic in temperature), Rp_diff = 415 ohm at 25 C.
* The loss is a plain resistor with tc1 and tc2 about 25 C, because ngspice
* makes a resistor whose value is an expression in temper noiseless in .noise.

.subckt coil p n ct

.param f0       = 5e9
.param lhalf    = 0.4n
.param kmutual  = 0.5
.param ldiff    = '2*lhalf*(1+kmutual)'

.param rhalf    = '3.14159265*f0*ldiff*0.090909'
.model rwinding r tnom=25 tc1=1.171e-3 tc2=-1.710e-6

* windings
lp      p    p_loss  {lhalf}
ln      n_loss  n    {lhalf}
kpn     lp   ln      {kmutual}
rp      p_loss  ct   rwinding r={rhalf}
rn      n_loss  ct   rwinding r={rhalf}

* substrate, 40 fF per port
csub_p  p    0       40f
csub_n  n    0       40f

.ends coil
