cd /work/main/build/signoff/giasplitsar.sim.codes/spec/codes/tt && stdbuf -oL ngspice -b /work/main/build/signoff/giasplitsar.sim.codes/spec/codes/tt/run.sp
