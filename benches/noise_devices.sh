#!/usr/bin/env bash
# Noise contributions by device
set -euo pipefail
run=${1:?usage: noise_devices.sh RUN_FOLDER [COUNT]}
count=${2:-20}

# rerun the 1 MHz noise point with every contribution printed, with the run's own spiceinit
cd "$run"
init=../../../spice/.spiceinit
[ -f "$init" ] || { echo "noise_devices: no spiceinit at $run/$init"; exit 1; }
cp "$init" .spiceinit
sed -e '0,/^noise /s/^\(noise .*\)$/\1 1/' -e 's/^setplot noise1$/setplot noise1\nset filetype=ascii\nwrite devices.raw/' run.sp > devices.sp
grep -q "write devices.raw" devices.sp || { echo "noise_devices: no noise plot in $run/run.sp"; exit 1; }
echo "noise_devices: rerunning $run/devices.sp"
ngspice -b devices.sp > devices.log 2>&1

# pair each vector name with its single value, largest output density first
awk '/^Variables:/ {section = "names"; next}
     /^Values:/ {section = "values"; next}
     section == "names" && NF >= 3 {name[$1] = $2}
     section == "values" {
         if (NF == 2) {index_ = $1; value = $2} else {index_++; value = $1}
         if (name[index_] ~ /^onoise_/) printf "%10.3f  %s\n", value * 1e9, substr(name[index_], 8)
     }' devices.raw | sort -gr | awk -v count="$count" 'NR <= count'

# sum the device totals of each block in power, leaving out their parts (flicker, body and so on)
echo "noise_devices: by block, summed in power"
awk '/^Variables:/ {section = "names"; next}
     /^Values:/ {section = "values"; next}
     section == "names" && NF >= 3 {name[$1] = $2}
     section == "values" {
         if (NF == 2) {index_ = $1; value = $2} else {index_++; value = $1}
         if (name[index_] ~ /^onoise_n\.xdut\.xcore\.[^.]+\..*\.(nsg13_lv_nmos|nsg13_lv_pmos|nr1)$/) {
             split(name[index_], parts, ".")
             power[parts[4]] += value * value
         }
     }
     END {for (block in power) printf "%10.3f  %s\n", sqrt(power[block]) * 1e9, block}' devices.raw | sort -gr
