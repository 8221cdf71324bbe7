* ----------------------------------------------------------------------------
* vco_div_behav.sp      Behavioural oscillator and divide-by-32 for benches
* ----------------------------------------------------------------------------
.subckt vco_div_behav vdd vss vcp vcn rst_n div divb fb_clk
+ params: f0=6.4e9 kvco=400e6 k2=0 phase0=0 tfirst=2.5n tedge=30p rout=200

* output phase in cycles, nominal ramp plus integrated offset
* Only the offset from f0 is integrated, so the capacitor holds a few cycles
* and its relative tolerance stays small over microseconds. The tuning
* current is held at zero in the operating point so that the offset starts
* at zero.
.param nout=32
.param cint=1n
.param sharp={2.2 / (2 * 3.141592653589793 * f0 / nout * tedge)}
.param restart={1 - f0 / nout * tfirst}
.param kpull=1e10

* divider reset
* While rst_n is low the integrator cancels the nominal ramp and pulls the
* phase to restart within about 100 ps, and the output is held low. After
* release the phase runs from restart, so the first rising edge comes
* tfirst after the release, as the transistor divider's does, and the output
* stays low until then. Every expression is smooth in rst_n, because a
* track and hold on a node of its own stalled the time step in the loop
* deck.
Boffset 0 offset i = cint * (0.5 * (1 + tanh((v(rst_n) - {vdd / 2}) / 0.02)) * (time > 0) * (kvco * (v(vcp) - v(vcn)) + k2 * (v(vcp) - v(vcn))**2) / nout + 0.5 * (1 - tanh((v(rst_n) - {vdd / 2}) / 0.02)) * (kpull * (restart - phase0 - f0 / nout * time - v(offset)) - f0 / nout))
Cint    offset 0 {cint}
Rint    offset 0 1e15

* edges at CMOS levels, gated while the divider is held
* The gate and the phase are written out in each source, because
* intermediate nodes for them stalled the time step in the loop deck.
.func gated() {0.25 * (1 + tanh((v(rst_n) - v(vdd) / 2) / 0.02)) * (1 + tanh(50 * (phase0 + f0 / nout * time + v(offset) - 0.75))) * (1 + tanh(sharp * sin(2 * pi * (phase0 + f0 / nout * time + v(offset)))))}
Bdiv  divi  vss v = (v(vdd) - v(vss)) * 0.5 * gated()
Bdivb divbi vss v = (v(vdd) - v(vss)) * (1 - 0.5 * gated())
Bfb   fbi   vss v = (v(vdd) - v(vss)) * 0.5 * gated()

* output resistance, as a flip-flop's output stage
Rdiv  divi  div    {rout}
Rdivb divbi divb   {rout}
Rfb   fbi   fb_clk {rout}
.ends vco_div_behav
