* ----------------------------------------------------------------------------
* vco_div_behav.sp      Behavioural oscillator and divide-by-32 for benches
* ----------------------------------------------------------------------------
.subckt vco_div_behav vdd vss vcp vcn rst_n div divb fb_clk
+ params: f0=6.4e9 kvco=400e6 k2=0 phase0=0 tfirst=2.5n tedge=30p rout=200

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

* divider reset
* While rst_n is low the output is held low, and a sample of the oscillator
* phase follows it with a time constant of ttrack, led by the same time so
* that it does not lag the ramp. After release the output runs from the held
* phase, so its first rising edge comes tfirst after the release, as the
* transistor divider's does. It stays low until then. A shorter time
* constant rang under trap integration, and a switch chattered on the slow
* start of rst_n, so the tracking conductance turns off smoothly. The phase
* is written out in each source, because a node holding it stalled the
* time step in the loop deck.
.param ttrack=20p
Btrack  track  0    v = phase0 + f0 / nout * time + v(offset) - 1 + f0 / nout * (tfirst + ttrack)
Bhold   0      held i = 0.5 * (1 - tanh((v(rst_n) - {vdd / 2}) / 0.02)) * (v(track) - v(held)) * 1p / ttrack
Chold   held   0    1p
Rhold   held   0    1e15
Bgate   gate   0    v = 0.25 * (1 + tanh((v(rst_n) - {vdd / 2}) / 0.02)) * (1 + tanh(50 * (phase0 + f0 / nout * time + v(offset) - v(held) - 0.75)))
Brun    run    0    v = -1 + v(gate) * (1 + tanh(sharp * sin(2 * pi * (phase0 + f0 / nout * time + v(offset) - v(held)))))

* edges at CMOS levels
Bdiv  divi  vss v = (v(vdd) - v(vss)) * 0.5 * (1 + v(run))
Bdivb divbi vss v = (v(vdd) - v(vss)) * 0.5 * (1 - v(run))
Bfb   fbi   vss v = (v(vdd) - v(vss)) * 0.5 * (1 + v(run))

* output resistance, as a flip-flop's output stage
Rdiv  divi  div    {rout}
Rdivb divbi divb   {rout}
Rfb   fbi   fb_clk {rout}
.ends vco_div_behav
