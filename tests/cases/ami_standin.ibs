[IBIS Ver]      5.1
[Comment char]  |_char
[File Name]     ami_standin.ibs
[File Rev]      0.1
[Date]          none
[Source]        Stand-in pin load for the AMI view's development and tests, written by hand
|               with 150 fF of pad and ESD plus 10 fF of CTLE input per pin, and 50 ohm to
|               a centre tap at half of vdd, from two 100 ohm clamps. The min column has
|               40 ohm with 140 fF and the max column 62.5 ohm with 180 fF.
[Notes]         Not a model of the receiver.
[Disclaimer]    Test input only.
[Copyright]     none
|
[Component]     seaglass_rx_standin
[Manufacturer]  none
[Package]
| variable      typ       min       max
R_pkg           0.0       0.0       0.0
L_pkg           0.0nH     0.0nH     0.0nH
C_pkg           0.0pF     0.0pF     0.0pF
|
[Pin]   signal_name     model_name        R_pin   L_pin   C_pin
1       rxp             seaglass_rx_in
2       rxn             seaglass_rx_in
3       vss             GND
|
[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max
1           2        0.05   0           NA          NA
|
[Model]         seaglass_rx_in
Model_type      Input
| variable      typ       min       max
C_comp          160.0fF   140.0fF   180.0fF
Vinl = 0.3
Vinh = 0.4
|
[Voltage Range]   0.70V     0.63V     0.77V
|
[GND Clamp]
| Voltage   I(typ)       I(min)       I(max)
-0.70        -7.000mA     -8.750mA     -5.600mA
 0.00         0.000mA      0.000mA      0.000mA
 0.35         3.500mA      4.375mA      2.800mA
 0.70         7.000mA      8.750mA      5.600mA
 1.40        14.000mA     17.500mA     11.200mA
|
[POWER Clamp]
| Voltage   I(typ)       I(min)       I(max)
-0.70        -7.000mA     -8.750mA     -5.600mA
 0.00         0.000mA      0.000mA      0.000mA
 0.35         3.500mA      4.375mA      2.800mA
 0.70         7.000mA      8.750mA      5.600mA
 1.40        14.000mA     17.500mA     11.200mA
|
[Algorithmic Model]
Executable  Linux_gcc_64  seaglass_rx_ami.so  seaglass_rx_ami.ami
[End Algorithmic Model]
|
[End]
