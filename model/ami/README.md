# AMI receiver

The receiver model is also built as an IBIS-AMI receiver, `seaglass_rx_ami.so` with its parameter file `seaglass_rx_ami.ami`.
It is made from the model's own sources (`params.cpp`, `analog.cpp`, `logic.cpp`, `measure.cpp`) and holds the receiver from the pad onwards, so the channel, the package and the pin load come from your simulator and enter once.

The front end is a response from the differential pad voltage to the tracking T/H output at each peaking code.
It is fitted to a pad run, in which the pulse deck's front end has its pads driven through the channel's 50 ohm source impedance and 10 nF DC blocks by a step with the TIA's 25 ps edge, and the pad and T/H output are recorded together.
The fit is a least-squares FIR on the first differences of both records, on the grid of your sample interval, with a ridge of 1e-4 of the drive's energy where the drive's ramp has its nulls.

`AMI_Init` filters every row of the impulse matrix with that response and the clocked gain of the trained peaking code, and returns it.
It then chooses the sampling time as the model does, from the pulse that the returned impulse gives for one outer symbol, and adds the code's clocked shift.
`AMI_GetWave` filters the waveform it is given with the same response, samples it once a UI at that time, and applies the clocked terms of the model parameter file at each sample:

y(n) = T(gain u(n) + slew d(n) |d(n)| + offset + memory3 y(n−3) + memory4 y(n−4))

Here the step d(n) into symbol n is taken from the receiver's own decisions on u(n), with thresholds midway between the levels of the parameter file scaled by the cursor.
The output holds y(n) from each sampling instant to the next, and the clock times are the instants less half a UI.
With `output` set to `quantised`, the output is the sub-ADC's code at the trims of the codes file instead, as (2 code − 15) × 10 mV, the sub-ADC being the instant's index modulo 4.
Noise and jitter are not applied, and the FFE and DFE are not in the output.

## Building

You build the library with g++ and no machine-specific flags:

```
make ami
```

The IBIS file names the library and its parameter file without a folder, as IBIS asks, so `make ami` also copies `ibis/seaglass_rx.ibs`, the library and `seaglass_rx_ami.ami` side by side into `build/ibis_ami/`, which is the folder you give your simulator.

## Parameters

| parameter | section | use |
|---|---|---|
| `AMI_Version` | Reserved | 7.1 |
| `Init_Returns_Impulse` | Reserved | True |
| `GetWave_Exists` | Reserved | True |
| `Max_Init_Aggressors` | Reserved | 0, aggressor rows are filtered as the victim |
| `parameter_file` | Model_Specific | model parameter file of the corner (`seaglass-rx model parameters 1`) |
| `codes_file` | Model_Specific | codes file of the training (`code_peak`, `code_offset_K`, `code_gain_K`) |
| `pad_file` | Model_Specific | pad records of the same corner and seed (`seaglass-rx pad records 1`) |
| `output` | Model_Specific | `held` (default) or `quantised` |

The bit time must be the parameter file's UI.
The waveform's time 0 is the leading edge of the first symbol at the transmitter, and the impulse response starts at time 0.
A missing, garbled or cut file, pad records of another corner or seed, a channel that gives no positive pulse, or an unknown output makes `AMI_Init` return 0 with a message that begins `seaglass_rx_ami: error`, and no handle.

### Pad records

The file begins with the title line `seaglass-rx pad records 1` and holds `corner`, `seed`, `record_step` (s), `edge` (the step's mid-point, s) and for each peaking code a `pad CODE N ...` and a `hold CODE N ...` record of N values (V) on that step.
As with the model parameter file, a file whose last line has no newline is refused as cut short.

## AMI load

`ami_eye.py` loads the library with pyibis-ami's `AMIModel` and runs it on the lane's stream, with `build/venv/bin/python`:

```
build/venv/bin/python model/ami/ami_eye.py eye --library model/ami/seaglass_rx_ami.so \
    --ami model/ami/seaglass_rx_ami.ami --params PARAMS --codes CODES --pads PADS \
    --channel STEP --stream STREAM --judged FIRST COUNT --out HELD
build/venv/bin/python model/ami/ami_eye.py ibis ibis/seaglass_rx.ibs --corner typ
```

`eye` reads the channel's step response at the pad (`time pad` rows, the step at time 0) and differentiates it into the impulse response, convolves the lane's TIA source with it into the pad waveform, runs `AMI_Init` and one `AMI_GetWave` over the whole stream, and writes the held value of every judged symbol as the lane writes its own (time, held value, symbol).
It prints `eye_ami_mv`, the smallest of the three eyes, each the lowest held value of the level above minus the highest of the level below.
`ibis` prints `c_comp` and `r_term`, the pin's C_comp and the input impedance of its two clamps in parallel at the pin's rest voltage, as pyibis-ami's IBIS parser reads them.
IBIS orders C_comp by value and the I-V tables by corner, so `--corner slow` reads the min clamps with the max C_comp, `fast` the max clamps with the min C_comp, and `typ` the typ columns.
A missing or unloadable library, a failed `AMI_Init`, a garbled or short input, or judged symbols outside the stream end the script with exit status 2.

## Lane comparison

The lane bench runs the comparison at every corner after the model's (`benches/lib/ami_view.tcl`).
It reads the pin load of `seaglass_rx_in` from `ibis/seaglass_rx.ibs` at the IBIS corner of the process corner (typ at tt, slow at ss_hot and ss_cold, fast at ff_hot and ff_cold), simulates the channel from the TIA source to the pad with that load for a 1 V step, makes the pad runs at all four peaking codes with the seed's mismatch, and runs the AMI load on the stream that the lane sends.
It prints `ami_eye_error_pct`, the AMI eye's distance from the lane's `eye_min_mv` in per cent of the lane's, after checking that the lane's own eye measure on the AMI's held values gives the load's figure.
The environment variable `SEAGLASS_RX_IBIS` names another IBIS file, and `SEAGLASS_RX_CHANNEL_LOSS` gives the lane's channel and the AMI's another loss while the block runs and the training keep the channel's own.
`make ami-channel` runs the lane at tt with 1.4 times the channel's loss (9.55 dB at 4 GHz in place of 7.00 dB) in this way, outside CI.
