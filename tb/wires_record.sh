#!/bin/sh
# DNL and INL with the ladder's capacitance only and with its wire resistance, from runs
# already made by make wires: tb/wires_record.sh FOLDER CORNER...
set -e
folder=$1
shift

fail() {
  echo "wires-record: $*" >&2
  exit 1
}

rows=""
for corner in "$@"; do
  row=$corner
  for wires in c rc; do
    run=$folder/$wires/$corner
    values=$run/spec/values.csv
    ladder=$run/netlists/haald_ladder.spice
    test -s "$values" && test -s "$ladder" || fail "$run holds no finished run"

    # the column must be the netlist it claims
    resistors=$(grep -c '^R' "$ladder" || true)
    case $wires in
      c) test "$resistors" -eq 0 || fail "$ladder holds $resistors resistors" ;;
      rc) test "$resistors" -gt 0 || fail "$ladder holds no resistor" ;;
    esac

    for name in dnl inl; do
      value=$(awk -F, -v name=$name -v corner=$corner '$1 == name && $2 == corner {print $3}' "$values")
      echo "$value" | grep -Eqx '[-+]?[0-9.]+([eE][-+]?[0-9]+)?' || fail "no $name at $corner in $values"
      row="$row $value"
    done
  done
  rows="$rows$row $resistors
"
done

{
  echo "corner     dnl_c   inl_c  dnl_rc  inl_rc  (LSB)  resistors_rc"
  printf "%s" "$rows" | awk '{printf "%-8s %7.3f %7.3f %7.3f %7.3f  %12d\n", $1, $2, $3, $4, $5, $6}'
  echo
  echo "signoff sim signoff/records/haald_wires.toml linearity --corner CORNER, runs in $folder/c/CORNER"
  echo "and $folder/rc/CORNER. The ladder is Magic's extraction of the drawn layout with its 656 fingers,"
  echo "capacitance only (c) or with wire resistance (rc); the other blocks are their schematics."
} > "$folder/record.txt"
cat "$folder/record.txt"
