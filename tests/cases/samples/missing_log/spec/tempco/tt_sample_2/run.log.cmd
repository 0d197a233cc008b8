cd build/signoff/bandgap_sky130/spec/tempco/tt_sample_2 && stdbuf -oL ngspice -b run.sp
