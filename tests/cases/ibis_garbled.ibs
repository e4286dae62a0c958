|
| Test case: ibis_good.ibs with a word in the power clamp and no Model_type
|
[IBIS Ver]      7.0
[File Name]     ibis_garbled.ibs
[File Rev]      1.0
[Date]          2026-12-22
[Source]        Written for the tests of the IBIS reader.
|
[Component]     case_rx
[Manufacturer]  Seaglass-rx
[Package]
| variable      typ          min          max
R_pkg         0.200        NA           NA
L_pkg         0.300nH      NA           NA
C_pkg         0.000pF      NA           NA
|
[Pin]  signal_name  model_name  R_pin   L_pin    C_pin
1      padp         case_in     0.000   0.000nH  0.000pF
2      padn         case_in     0.000   0.000nH  0.000pF
3      vdd          POWER       NA      NA       NA
4      vss          GND         0.000   0.000nH  0.000pF
|
[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max
1           2        20mV   0ns         NA          NA
|
[Model]         case_in
Vinl = 0.440V
Vinh = 0.460V
| variable      typ          min          max
C_comp        150.00fF     130.00fF     170.00fF
| variable             typ      min      max
[Temperature Range]  25.0     85.0     0.0
[Voltage Range]      0.700V   0.665V   0.735V
|
[GND Clamp]
| voltage    I(typ)        I(min)        I(max)
-0.7000    -5.0000e-03   -5.0000e-03   -5.0000e-03
0.0000     0.0000e+00    0.0000e+00    0.0000e+00
0.7000     5.0000e-03    5.0000e-03    5.0000e-03
1.4000     1.0000e-02    1.0000e-02    1.0000e-02
|
| Voltages are Vdd - Vpin.
[POWER Clamp]
| voltage    I(typ)        I(min)        I(max)
-0.7000    9.0000e-03    9.0000e-03    9.0000e-03
0.0000     0.0000e+00    0.0000e+00    0.0000e+00
0.7000     minus9mA   -9.0000e-03   -9.0000e-03
1.4000     -1.8000e-02   -1.8000e-02   -1.8000e-02
|
[Algorithmic Model]
Executable  Linux_gcc_64  case_ami.so  case_ami.ami
[End Algorithmic Model]
|
[End]
