# Bench CPU time was the clock time of the analyses

Every bench printed cpu_s as the sum of the "Total analysis time" lines of its ngspice logs. ngspice measures that line by the clock, not by the processor. Twenty copies of one ring deck run at once on the 8-core machine each logged 16.2 to 19.4 s of analysis time, against 6.9 to 7.8 s of user time measured by /usr/bin/time, and one copy alone logged 6.4 s. The bench costs in the clean-clone CI run of 2026-12-21 (11,555 s summed) were therefore inflated by the number of runs that signoff starts side by side, and the loop bench, at 2,108 s at tt there, took 1,399 s on a lighter machine with the same figures.

Fix: cpu_s is now the CPU time of every finished child of the bench's shell (user and system time from /proc, which the kernel sums over every process that the shell and its subshells have reaped). It counts the measurement code and the model as well as ngspice. The logs' analysis time is still summed for progress lines and for the share of a bench's parts (mismatch_analysis_s on the ring bench), where it is named as analysis time.

Run: the twenty copies of the ring deck ran outside the benches and were not committed. Every bench now prints cpu_s from /proc (bench_cpu_seconds in benches/common.sh), and `make plots` gives each ngspice run's CPU time in the same way.
