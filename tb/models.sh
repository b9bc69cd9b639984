#!/bin/sh
# writes the kit's model lines of one corner, for running a deck outside signoff
# usage: tb/models.sh tt|ss_cold|ss_hot|ff_hot
m=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
case $1 in
  tt) mos=tt res=typ cap=typ vdd=1.2 temp=27 ;;
  ss_cold) mos=ss res=wcs cap=wcs vdd=1.08 temp=-20 ;;
  ss_hot) mos=ss res=wcs cap=wcs vdd=1.08 temp=95 ;;
  ff_hot) mos=ff res=bcs cap=bcs vdd=1.32 temp=95 ;;
  *) echo "unknown corner $1" >&2; exit 1 ;;
esac
cat <<END
* corner $1
.lib $m/cornerMOSlv.lib mos_$mos
.lib $m/cornerMOShv.lib mos_$mos
.lib $m/cornerRES.lib res_$res
.lib $m/cornerCAP.lib cap_$cap
.lib $m/cornerHBT.lib hbt_$res
.lib $m/cornerDIO.lib dio_$mos
.include $m/sg13g2_bondpad.lib
.temp $temp
.param vdd=$vdd
END
