Cowbalo ac: gain, S11, output balance and DC margins over 0.4 to 2.5 GHz
.include harness.sp
.include ac_sweep.sp
.end
