# Print the CPU time of the ngspice that runs this script, for the bench time table
p=$$
while [ "$p" -gt 1 ] && [ "$(cat /proc/$p/comm)" != ngspice ]; do p=$(awk '{print $4}' /proc/$p/stat); done
awk -v hz="$(getconf CLK_TCK)" '{printf "bench_cpu_s = %.1f\n", ($14 + $15) / hz}' /proc/$p/stat
