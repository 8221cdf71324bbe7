# Amidrift

Amidrift is a 3.2 GHz clock PLL for the base die under an HBM-class memory
stack, in IHP SG13G2 at 1.2 V ±5% from -40 to 105 °C. It multiplies a
200 MHz reference by 16 with a complementary LC oscillator at 6.4 GHz and a
divide-by-2 output stage. The control path is differentially tuned: two
phase detectors drive two charge pumps onto the lines VCP and VCN, and a mux
feeds the second detector the complements of the reference and the divider
output, so that it fires half a reference period after the first. Pump
ripple of opposite sign on the two lines then cancels in VD = VCP - VCN at
the reference frequency. A register bit selects the in-phase mode, with both
detectors on the same edges, so that both modes can be measured.

Every analog block is a hand-written SPICE subcircuit on the kit's devices
(`spice/`), simulated in ngspice 45. The controller (`rtl/`) is
synthesisable SystemVerilog clocked at 100 MHz: start-up sequencer, band
search by counting, lock and loss-of-lock detection, drift monitor and
register block. An event-driven C++ phase-domain model (`model/`) closes the
loop around the Verilated controller, with its parameters fitted from block
simulations at each corner and at -40 and 105 °C. The drawn charge pump and
the OpenROAD flow of the logic are later parts and stand in
`signoff/pending`.

## Block diagram

```
            refin 200 MHz
                 |
             [ref_buf]---clk100
              ref| |refb
                 v v
 div/divb --->[pfd_mux]<--- inphase
              r1 d1 r2 d2
               |  |  |  |
            [pfd 1][pfd 2] <--- pfd_rst
            up1 dn1 up2 dn2
                 v v
              [cp_dual] <--- ibias, vcm (bias), en, preset
              vcp    vcn  ---> [drift_comp] x2 ---> cmp_hi, cmp_lo
                 v  v
            [loop_filter]
              vcpo  vcno
                 v  v
  [coil]===[lc_vco] <--- b2 b1 b0, vbp vbn (bias)
              tp tn  6.4 GHz
                 v
           [cml_div2] 3.2 GHz ---> [cml2cmos] ---> clkout (clock spine)
                 v
           [cml_div2] 1.6 GHz ---> [cml2cmos] ---> [tspc_div2] 0.8 GHz
                                                        v
                              div, divb, fb_clk <--- [static_div]

   clk100, fb_clk, cmp_hi, cmp_lo, register bus
                 v
          [amidrift_ctrl] ---> band, inphase, cp_en, preset, pfd_rst,
                               div_rst_n, strobe, lock, cal_done, cal_fail
```

`spice/pll_core.sp` joins the blocks with estimated wire loads, and `bias`
feeds every block from one rppd-defined reference.

## Results

The table lists every row of the configuration with its figure at each
corner, from one clean-clone `.ci/run` of commit d98e80e on an 8-core
machine (run *CI*), which ended in `SIGNOFF OPEN` for both configurations.
It took 5045 s (84 minutes) on 8 cores, over the 60 minutes that the plan
allows, because the whole transistor deck of the `loop` bench is its longest
path (datasheet, bench run time). The design has every varactor body in its own isolated well, the
pump's averager at 10 MΩ a half, the first wait after enable in its own
register and VD preset at closure from the band search's residual count. Every figure is from the schematic
(hand-written transistor netlists with estimated wire loads), and the
*model* rows are the phase-domain model run on parameters fitted from the
schematic at that corner. No figure comes from an extracted layout yet.
Jitter is an estimate from simulated sensitivities and device noise. A row
listed in `signoff/pending` is printed by sign-off but not yet met or not
yet built.

| Row | Limit | tt | slow | fast | Run, source | Status |
|---|---|---|---|---|---|---|
| band_low | ≤ 6.24 GHz | 6.017 | 6.070 | 5.895 | CI, `vco`, schematic | met |
| band_high | ≥ 6.56 GHz | 6.979 | 7.201 | 6.680 | CI, `vco`, schematic | met |
| band_overlap | ≥ 30 % | 166 | 172 | 170 | CI, `vco`, schematic | met |
| cm_ratio | ≤ 0.1 | 0.044 | 0.050 | 0.017 | CI, `vcocm`, schematic | met |
| cm_ratio_mismatch | ≤ 0.1, 8 samples at tt | 0.038 to 0.046 | | | CI, `vcocm`, schematic | met |
| ref_spur | ≤ -42 dBc, 8 samples | -95.3 worst | -87.5 worst | -93.4 worst | CI, `spur`, schematic | met |
| spur_gain | ≥ 10 dB, 8 samples | -3.1 worst (none met) | -14.2 worst (none met) | -5.4 worst (none met) | CI, `spur`, schematic | unmet, pending |
| spur_gain_stretch, spur_gain_center | ≥ 15 dB, ≥ 10 dB | unmet | unmet | unmet | CI, `spur`, schematic | stretch |
| jitter | ≤ 1.5 ps | 0.31 | 0.40 | 0.23 | CI, `model`, model (estimate) | met |
| jitter_stretch | ≤ 1.2 ps | 0.31 | 0.40 | 0.23 | CI, `model`, model (estimate) | stretch, met |
| bandwidth_low | ≥ 2.8 MHz | 3.02 | 3.00 | 2.99 | CI, `model`, model | met |
| bandwidth_high | ≤ 5.2 MHz | 4.39 | 4.61 | 4.53 | CI, `model`, model | met |
| phase_margin | ≥ 55° | 61.6 | 60.4 | 61.2 | CI, `model`, model | met |
| drift_hold | 1 | 1 | 1 | 1 | CI, `model`, model | met |
| lock_typical | 1 | 1 | | | CI, `loop`, whole transistor deck through a 500 ps reference step, and three settling runs (behavioural oscillator) | met |
| lock | 1 | 1 | 1 | 1 | CI, `loop`, whole transistor deck through a 500 ps reference step, and three settling runs (behavioural oscillator) | met |
| power | ≤ 36 mW | 16.1 | | | CI, `loop`, whole transistor deck in lock | met |
| model_agreement | ≤ 20 % | 7.5 | 1.9 | 16.3 | CI, `loop`, model against the whole transistor deck on a 500 ps reference step | met |
| logic_bench | 0 failures | 0 | | | CI, `logic`, Verilated logic and model at tt | met |
| logic_cal_fail | 1 | 1 | | | CI, `logic` | met |
| logic_reset | 0 unknowns | 0 | | | CI, `logic`, Icarus | met |
| setup_slack, hold_slack, route_violations | ≥ 0 ns, ≥ 0 ns, 0 | | | | flow | not built, pending |
| startup_cold | ≥ 2.5 | | 2.63 (at -40 °C) | | CI, `vcostart`, schematic | met |
| cp_cm_error | ≤ 20 mV | 4.1 | 2.0 | 6.6 | CI, `cp`, schematic | met |
| cp_current_shift | ≤ 2 % | 0.90 | 0.83 | 1.16 | CI, `cp`, schematic | met |
| drift_trip_high | 0.32 to 0.38 V | 0.352 | 0.335 | 0.370 | CI, `cmp`, schematic | met |
| drift_trip_low | -0.38 to -0.32 V | -0.353 | -0.335 | -0.370 | CI, `cmp`, schematic | met |
| filter_zero | 0.39 to 0.74 MHz | 0.538 | 0.439 | 0.670 | CI, `filter`, schematic | met |
| div_ratio | 7.99 to 8.01 | 7.9995 | 7.9995 | 7.9996 | CI, `div`, schematic | met |
| div_fmax | ≥ 6.8 GHz | 8.8 | 7.0 | 10.6 | CI, `div`, schematic | met |
| pfd_gain | 45 to 55 ps | 50.3 | 50.3 | 50.3 | CI, `clk`, schematic | met |
| div_skew | -0.5 to 0.5 ps | -0.02 | 0.21 | -0.09 | CI, `clk`, schematic | met |
| logic_clock | 99.9 to 100.1 MHz | 99.99 | 99.99 | 100.00 | CI, `clk`, schematic | met |
| behav_error | ±1e-5 | 4e-7 | | | CI, `behav` | met |
| pump_cm_error (drawn pump's configuration) | ≤ 20 mV | 4.1 | 2.0 | 6.6 | CI, the drawn pump's configuration, its pump bench on the schematic | met on the schematic, pending until drawn |

The rows `model_agreement`, `lock` and `lock_typical` read the whole
transistor deck, every block on transistors, started in its settled lock in
differential mode and stepped by 500 ps at the reference, with the model
given the same step. The lock rows also read three settling runs a corner
with a behavioural oscillator, at the band's own residual and at the worst
residual either side, which close with VD preset from the band search's
residual count (loop section 3.2). The mode gain now compares the pumps' per-line residue at the
ends of the VD range with in-phase lines made mostly of the averager's leak
(spur mode gain note).

The plots in `doc/img/` are made by `doc/plots/plots.py` (`make plots`).
`tuning.png` comes from the `vco` bench at tt of the clean-clone run of
commit c8413a2, and `lock.png` from the settling run of the `loop` bench at
tt of the clean-clone run of commit 4662ed0. `noise.png` comes from `pll_model noise`
on the tt parameter
case in `tests/cases`, which `make model-params` regenerated on the same
design; it is an estimate.

## Use

`signoff` (the project's sign-off command, installed on the machine and read
with `signoff help`) is a tool the project needs, together with ngspice 45,
g++, Verilator, Icarus Verilog, Yosys and the IHP SG13G2 PDK under
`$PDK_ROOT`. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`.

Build the measurement tool, the model and the logic bench, and run the
typical closed loop:

```
make
```

It exits 0 when the row `lock_typical` is met. On a clean clone of commit
4662ed0 with an empty HOME it did so in 650 s on an 8-core machine.

Run the tests and the whole sign-off (this is what `.ci/run` calls):

```
make check
```

Longer runs are make targets whose results are recorded in the datasheet
sections, and are not part of CI.

| Target | Run |
|---|---|
| `make loop-full` | Whole transistor settling run at tt under the controller, with the model from its closure state, about 75 CPU minutes |
| `make spur-budget` | Spur budget by mechanism in both modes |
| `make spur-duty` | Reference duty at 49%, 49.8%, 50.2% and 51% |
| `make spur-compare` | Spur bench against the tight full run at the nominal tt sample |
| `make spur-confirm CORNER=tt` | Tight spur runs of all 8 samples of one corner beside the last CI run, one to three hours a sample |
| `make vcocm-settle` | Common-mode ratio with every settling time doubled |
| `make vco-split VCO_CORNER=tt` | `vco` bench stepped as in CI and with each VD level a run of its own, fails on a 1% difference |
| `make model-params` | Regenerates `tests/cases/model_tt.params` from the model bench at tt |
| `make crossings` (or `crossings-osc`, `crossings-div`, `crossings-pump`) | Shortest benches at the four crossings of process, supply, temperature and passives |
| `make plots` | Remakes the plots in `doc/img/` with Python and matplotlib; `PLOTS_RUNS='--vco DIR --loop DIR'` names the runs, `--only noise` makes one |

## Repository

The folders are listed below.

| Path | Content |
|---|---|
| `spice/` | One block a file, and `pll_core.sp` |
| `rtl/` | Controller logic, one module a file, and its Icarus reset test |
| `model/` | Phase-domain loop model, logic bench and their tests |
| `bench/` | Command benches, their decks, the shared oscillator fixture, the controller's cosimulation wrapper and the behavioural stand-in |
| `meas/` | C++ measurement tool and its tests |
| `signoff/` | Configuration, the copied limits file, `pending` |
| `doc/` | Datasheet sections, design review, design failure notes, plots |
| `tests/` | Own inputs, fixtures and deliberate test bugs as patches |
