#!/bin/sh
# runs decks at the crossings of the specification's ranges, four at a time, and collects
# every printed figure: tb/run_crossings.sh "CORNER ..." DECK ...
corners=$1
shift
out=build/crossings
mkdir -p "$out"

for corner in $corners; do
  for deck in "$@"; do
    echo "$deck $corner"
  done
done | xargs -P 4 -L 1 sh -c '
  deck=$0 corner=$1 name=$(basename "$0" .spice)
  folder=build/crossings/$corner/$name
  mkdir -p "$folder"
  if sh tb/run_deck.sh "$deck" "$corner" "$folder" 2> "$folder.err"; then
    if [ -f "$folder/linearity_sweep.txt" ]; then
      PYTHONPATH=python python3 -m haald_lin "$folder/linearity_sweep.txt" >> "$folder/run.log" 2>> "$folder.err"
    fi
  else
    echo "run_failed = 1" >> "$folder/run.log"
  fi
'

# one line a bench and corner, every figure that it printed
summary=$out/summary.txt
: > "$summary"
for corner in $corners; do
  for deck in "$@"; do
    name=$(basename "$deck" .spice)
    log=$out/$corner/$name/run.log
    figures=$(grep -E '^[a-z_0-9]+ += ' "$log" 2> /dev/null | sed 's/ *= */=/' | tr '\n' ' ')
    echo "$corner $name ${figures:-no figures}" >> "$summary"
  done
done
cat "$summary"
