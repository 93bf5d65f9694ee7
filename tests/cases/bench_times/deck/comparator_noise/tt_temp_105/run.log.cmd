cd /project && stdbuf -oL ngspice -b run.sp
