#!/bin/sh
# writes the kit's model lines of one corner, for running a deck outside signoff
# usage: tb/models.sh CORNER, a corner of the sign-off or one of its crossings
m=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
case $1 in
  tt) mos=tt res=typ vdd=1.2 temp=27 ;;
  ss_cold) mos=ss res=wcs vdd=1.08 temp=-20 ;;
  ss_hot) mos=ss res=wcs vdd=1.08 temp=95 ;;
  ff_hot) mos=ff res=bcs vdd=1.32 temp=95 ;;

  # crossings of the specification's ranges, run outside CI
  ss_cold_hv) mos=ss res=wcs vdd=1.32 temp=-20 ;;
  ff_hot_lv) mos=ff res=bcs vdd=1.08 temp=95 ;;
  ff_cold) mos=ff res=bcs vdd=1.32 temp=-20 ;;
  ss_hot_bcs) mos=ss res=bcs vdd=1.08 temp=95 ;;
  ss_cold_bcs) mos=ss res=bcs vdd=1.08 temp=-20 ;;
  ff_hot_wcs) mos=ff res=wcs vdd=1.32 temp=95 ;;
  ff_cold_wcs) mos=ff res=wcs vdd=1.32 temp=-20 ;;
  sf_cold) mos=sf res=typ vdd=1.08 temp=-20 ;;
  sf_hot) mos=sf res=typ vdd=1.32 temp=95 ;;
  fs_cold) mos=fs res=typ vdd=1.08 temp=-20 ;;
  fs_hot) mos=fs res=typ vdd=1.32 temp=95 ;;

  # typical with the kit's mismatch models, for seeded samples in a block bench
  tt_mismatch) mos=tt_mismatch res=typ_mismatch vdd=1.2 temp=27 ;;
  *) echo "unknown corner $1" >&2; exit 1 ;;
esac

# the kit's diode corners stop at ss and ff
case $mos in
  sf|fs|*_mismatch) dio=tt ;;
  *) dio=$mos ;;
esac

cat <<END
* corner $1
.lib $m/cornerMOSlv.lib mos_$mos
.lib $m/cornerMOShv.lib mos_$mos
.lib $m/cornerRES.lib res_$res
.lib $m/cornerCAP.lib cap_$res
.lib $m/cornerHBT.lib hbt_$res
.lib $m/cornerDIO.lib dio_$dio
.include $m/sg13g2_bondpad.lib
.temp $temp
.param vdd=$vdd
END
