* ----------------------------------------------------------------------------
* vco_div_behav.sp      Behavioural oscillator and divide-by-32 for benches
* ----------------------------------------------------------------------------
.subckt vco_div_behav vdd vss vcp vcn div divb fb_clk
+ params: f0=6.4e9 kvco=400e6 k2=0 phase0=0 tedge=30p rout=200

* output phase in cycles, nominal ramp plus integrated offset
* Only the offset from f0 is integrated, so the capacitor holds a few cycles
* and its relative tolerance stays small over microseconds. The current is
* held at zero in the operating point so that the offset starts at zero.
.param nout=32
.param cint=1n
.param sharp={2.2 / (2 * 3.141592653589793 * f0 / nout * tedge)}
Boffset 0 offset i = (time > 0) * cint * (kvco * (v(vcp) - v(vcn)) + k2 * (v(vcp) - v(vcn))**2) / nout
Cint    offset 0 {cint}
Rint    offset 0 1e15

* edges at CMOS levels
Bdiv  divi  vss v = (v(vdd) - v(vss)) * 0.5 * (1 + tanh(sharp * sin(2 * pi * (phase0 + f0 / nout * time + v(offset)))))
Bdivb divbi vss v = (v(vdd) - v(vss)) * 0.5 * (1 - tanh(sharp * sin(2 * pi * (phase0 + f0 / nout * time + v(offset)))))
Bfb   fbi   vss v = (v(vdd) - v(vss)) * 0.5 * (1 + tanh(sharp * sin(2 * pi * (phase0 + f0 / nout * time + v(offset)))))

* output resistance, as a flip-flop's output stage
Rdiv  divi  div    {rout}
Rdivb divbi divb   {rout}
Rfb   fbi   fb_clk {rout}
.ends vco_div_behav
