# AMI: sampling instant on a sample

The AMI receiver takes a sampling instant once the input sample after it has arrived, and interpolates the filtered waveform between the two samples around it. With 50 samples a UI and a sampling time on the 2.5 ps grid, every instant falls on a sample, and rounding put some of them a hair past it. Those instants were taken one sample late, and the AMI load, which read the held output at the sample of the instant, read the symbol before on about one symbol in twelve. The same run at tt gave held values 14.3 mV rms from the lane's and an eye of -86.3 mV against 55.48 mV.

## Fix

An instant within 1e-6 of a sample is taken at that sample, and the load reads the held output one sample after each instant. The held values then lie 1.36 mV rms from the lane's on the same 128 symbols.

The lane side's error was first computed in integer arithmetic for whole millivolts, which the tests found (an AMI eye of 55 mV on 50 mV gave 0 %). The eyes are converted to floating point before the division.
