#!/bin/sh
# runs a bench deck by hand, outside signoff: tb/run_deck.sh DECK CORNER FOLDER
# the deck gets the corner's models, the netlisted leaf cells and the kit's standard cells
set -e
deck=$1 corner=$2 folder=$3
root=$(pwd)
mkdir -p "$folder"
{
  echo "* $deck at $corner, run by tb/run_deck.sh"
  sh tb/models.sh "$corner"
  echo ".option method=gear reltol=1e-4"
  for cell in build/xschem/*.spice; do echo ".include $root/$cell"; done
  echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
  sed 1d "$deck" | sed "s#^\.include \.\./#.include $root/#; s#^\.include \([a-z_]*\.spice\)#.include $root/tb/\1#"
} > "$folder/deck.spice"
cd "$folder"
export HAALD_ROOT="$root" HAALD_CORNER="$corner"
SPICE_USERINIT_DIR="$root/tb/ngspice" ngspice -b deck.spice > run.log 2>&1
if grep -qiE "^error|simulation\(s\) aborted|timestep too small" run.log; then
  grep -iE "^error|aborted|timestep" run.log >&2
  exit 1
fi
