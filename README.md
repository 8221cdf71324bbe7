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

Every block is a hand-written SPICE subcircuit on the kit's devices
(`spice/`), simulated in ngspice 45. The logic, the phase-domain model and
the drawn charge pump are later parts and stand in `signoff/pending`.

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
```

`spice/pll_core.sp` joins the blocks with estimated wire loads, and `bias`
feeds every block from one rppd-defined reference.

## Results

The table lists every row of the configuration with its figure at each
corner. Every figure comes from the schematic (hand-written transistor
netlists with estimated wire loads), from `signoff run` or `signoff sim`
of the bench named in the row, at commit 98f9e01, whose circuits and benches are those of this
release. Figures in the
*model* rows do not exist yet, because the model is not built. A row
listed in `signoff/pending` is printed by sign-off but not yet met or not
yet built.

| Row | Limit | tt | slow | fast | Bench | Status |
|---|---|---|---|---|---|---|
| band_low | ≤ 6.24 GHz | 5.954 | 5.992 | 5.850 | vco | met |
| band_high | ≥ 6.56 GHz | 6.870 | 7.044 | 6.612 | vco | met |
| band_overlap | ≥ 30 % | 156 | 159 | 161 | vco | met |
| cm_ratio | ≤ 0.1 | 0.089 | 0.089 | 0.120 | vcocm | unmet at fast, pending |
| cm_ratio_mismatch | ≤ 0.1, 8 samples at tt | 0.075 to 0.094 | | | vcocm | met |
| ref_spur | ≤ -42 dBc, 8 samples | -75.0 (nominal sample, provisional) | | | spur, `make spur` | not in CI yet, pending |
| spur_gain | ≥ 10 dB, 8 samples | -0.2 (nominal sample, provisional) | | | spur, `make spur` | unmet, pending |
| spur_gain_stretch, spur_gain_center | ≥ 15 dB, ≥ 10 dB | | | | spur | stretch, not measured |
| jitter (and jitter_stretch) | ≤ 1.5 ps (1.2 ps) | | | | model | not built, pending |
| bandwidth_low, bandwidth_high | 2.8 to 5.2 MHz | | | | model | not built, pending |
| phase_margin | ≥ 55° | | | | model | not built, pending |
| drift_hold | 1 | | | | model | not built, pending |
| lock_typical | 1 | 1 | | | loop | met |
| lock | 1 | 1 | 1 | settling run locked, transistor run not finished at this writing | loop | met at tt and slow |
| power | ≤ 36 mW | 15.2 | | | loop, transistor run | met |
| model_agreement | ≤ 20 % | | | | loop | not built, pending |
| logic_bench, logic_cal_fail, logic_reset | 0, 1, 0 | | | | logic | not built, pending |
| setup_slack, hold_slack, route_violations | ≥ 0 ns, ≥ 0 ns, 0 | | | | flow | not built, pending |
| startup_cold | ≥ 2.5 | | 2.63 (at -40 °C) | | vcostart | met |
| cp_cm_error | ≤ 20 mV | 3.8 | 1.0 | 7.0 | cp | met |
| cp_current_shift | ≤ 2 % | 0.53 | 1.55 | 0.53 | cp | met |
| drift_trip_high | 0.32 to 0.38 V | 0.352 | 0.335 | 0.370 | cmp | met |
| drift_trip_low | -0.38 to -0.32 V | -0.352 | -0.335 | -0.370 | cmp | met |
| div_ratio | 7.99 to 8.01 | 8.000 | 8.000 | 8.000 | div | met |
| div_fmax | ≥ 6.8 GHz | 8.8 | 7.0 | 10.6 | div | met |
| pfd_gain | 45 to 55 ps | 50.2 | 50.0 | 50.3 | clk | met |
| div_skew | -0.5 to 0.5 ps | -0.03 | -0.03 | -0.02 | clk | met |
| logic_clock | 99.9 to 100.1 MHz | 100.0 | 100.0 | 100.0 | clk | met |
| behav_error | ±1e-5 | 1e-7 | | | behav | met |

The settling run (behavioural oscillator and dividers fitted at the corner,
every other block on transistors) and the ten-cycle transistor run are
described in the datasheet's loop section. Random jitter and phase noise are
not given yet: they will be estimates from simulated sensitivities and
device noise, made by the model.

## Use

`signoff` (the project's sign-off command, installed on the machine and read
with `signoff help`) is a tool the project needs, together with ngspice 45,
g++ and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`.

Build the measurement tool and run the typical closed loop:

```
make
```

Run the tests and the whole sign-off (this is what `.ci/run` calls):

```
make check
```

`make loop-full` runs the whole transistor settling run at the typical
corner, which takes about two hours, and `make plots` remakes the plots in
`doc/img/` from the last runs.

## Repository

The folders are listed below.

| Path | Content |
|---|---|
| `spice/` | One block a file, and `pll_core.sp` |
| `bench/` | Command benches, their decks and the behavioural stand-in |
| `meas/` | C++ measurement tool and its tests |
| `signoff/` | Configuration, the copied limits file, `pending` |
| `doc/` | Datasheet sections, design review, design failure notes, plots |
| `tests/` | Own inputs, fixtures and deliberate test bugs as patches |
