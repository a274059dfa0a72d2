#!/bin/sh
# compile the alignment logic for d_cosim into the current folder (the run's)
# A failed compile stops the calling ngspice at once, because d_cosim waits forever on a
# missing .vvp. the ngspice process is found among this script's ancestors.
root=$1
rm -f kenola_align.vvp
if iverilog -g2012 -o kenola_align.vvp "$root/tb/kenola_align_cosim.sv" "$root/rtl/kenola_align.sv"; then
    exit 0
fi
echo "Error: the alignment logic did not compile, so the run stops" >&2
pid=$$
while [ "$pid" -gt 1 ]; do
    pid=$(ps -o ppid= -p "$pid" | tr -d ' ')
    if [ "$(ps -o comm= -p "$pid")" = ngspice ]; then
        kill -TERM "$pid"
        break
    fi
done
exit 1
