#!/bin/sh
# records DNL and INL against the dump loop's reference offset: tb/run_offset.sh CORNER
set -e
corner=${1:-tt}
folder=build/offset/$corner
sh tb/run_deck.sh tb/offset.spice "$corner" "$folder"
grep "bus difference" "$folder/run.log"
for offset in -0.5 0 0.5; do
  echo "offset $offset mV"
  PYTHONPATH=python python3 -m haald_lin "$folder/offset_$offset.txt"
done
