#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# header.sh  corner header and start-up file for design-time decks
# ----------------------------------------------------------------------------
# Writes build/header/CORNER.spice and build/spice/.spiceinit, equal to what
# signoff gives a bench at that corner, so that a deck run by hand sees the
# same models. Usage: benches/header.sh tt|slow|fast
set -euo pipefail
corner=${1:?corner: tt, slow or fast}
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models

case $corner in
  tt)   mos=tt; passive=typ; dio=tt; temp=27;  vdd=1.2 ;;
  slow) mos=ss; passive=wcs; dio=ss; temp=105; vdd=1.14 ;;
  fast) mos=ff; passive=bcs; dio=ff; temp=-40; vdd=1.26 ;;
  *) echo "unknown corner $corner" >&2; exit 2 ;;
esac

mkdir -p build/header build/spice
cat > build/header/$corner.spice <<END
* $corner
.lib $models/cornerMOSlv.lib mos_$mos
.lib $models/cornerMOShv.lib mos_$mos
.lib $models/cornerRES.lib res_$passive
.lib $models/cornerCAP.lib cap_$passive
.lib $models/cornerHBT.lib hbt_$passive
.lib $models/cornerDIO.lib dio_$dio
.include $models/sg13g2_bondpad.lib
.option seed=1
.temp $temp
.param vdd=$vdd
END

{
  echo "set num_threads=1"
  echo "set ng_nomodcheck"
  echo "set norefvalue"
  echo "set numdgt=10"
  for osdi in "$PDK_ROOT"/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $osdi"; done
} > build/spice/.spiceinit
