#!/bin/sh
# records DNL and INL against the dump loop's reference offset: tb/run_offset.sh CORNER
set -e
corner=${1:-tt}
folder=build/offset/$corner
sh tb/run_deck.sh tb/offset.spice "$corner" "$folder"
grep "^busdiff" "$folder/run.log"
for name in minus zero plus; do
  echo "dump reference offset $name (minus: -0.5 mV, zero: 0 mV, plus: +0.5 mV)"
  PYTHONPATH=python python3 -m haald_lin "$folder/offset_$name.txt"
done
