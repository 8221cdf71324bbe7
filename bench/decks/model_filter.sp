* ----------------------------------------------------------------------------
* model_filter.sp      Filter values and line loads by forced nodes
* ----------------------------------------------------------------------------
* Included after model_line.sp. Each line sits 5 mV above VDD/2 and each
* inner node 5 mV below, so every resistor carries a DC current that
* names it. The capacitors are read from the imaginary part of the drive
* current at 10 MHz, one drive pattern a run.

.param dlt=5m fm=10meg
Vfp  vcp           0 dc {vdd/2+dlt} ac 0
Vfn  vcn           0 dc {vdd/2+dlt} ac 0
Vfzp xloop.xlf.zp  0 dc {vdd/2-dlt} ac 0
Vfzn xloop.xlf.zn  0 dc {vdd/2-dlt} ac 0
Vfep xloop.xlf.e1p 0 dc {vdd/2-dlt} ac 0
Vfen xloop.xlf.e1n 0 dc {vdd/2-dlt} ac 0
Vfop vcpo          0 dc {vdd/2+dlt} ac 0
Vfon vcno          0 dc {vdd/2+dlt} ac 0
Vfcm xloop.vcm     0 dc {vdd/2}     ac 0

.control
let w = 2 * pi * 10e6
let d = 2 * 5e-3

* resistors
op
let f_r4 = d / (-i(vfop))
let f_r3 = d / (i(vfep) - d / f_r4)
let f_rz = d / i(vfzp) + d / i(vfzn)
print f_rz f_r3 f_r4

* C1 and the inner-node capacitor
alter vfzp acmag = 1
ac lin 1 10meg 10meg
let f_c1 = imag(i(vfzn)) / w
let f_ccm = imag(-i(vfzp)) / w - f_c1
print f_c1 f_ccm
alter vfzp acmag = 0

* first pole capacitor
alter vfep acmag = 1
ac lin 1 10meg 10meg
let f_c3 = imag(-i(vfep)) / w
print f_c3
alter vfep acmag = 0

* oscillator side, driven as VD, so the varactor inputs count
alter vfop acmag = 0.5
alter vfon acmag = 0.5
alter vfon acphase = 180
ac lin 1 10meg 10meg
let f_c4 = 2 * imag(-i(vfop)) / w
print f_c4
alter vfop acmag = 0
alter vfon acmag = 0

* pump side to ground, common drive with vcm following
alter vfp acmag = 1
alter vfn acmag = 1
alter vfcm acmag = 1
ac lin 1 10meg 10meg
let f_cline = imag(-i(vfp)) / w
print f_cline
alter vfcm acmag = 0

* pump side line to line, differential drive
alter vfp acmag = 0.5
alter vfn acmag = 0.5
alter vfn acphase = 180
ac lin 1 10meg 10meg
let f_cdiff_drive = imag(-i(vfp)) / w
print f_cdiff_drive
.endc
