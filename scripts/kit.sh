#!/usr/bin/env bash
set -euo pipefail
models="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
mkdir -p build/corners build/spice

corner() {
    local name=$1 mos=$2 passive=$3 dio=$4 temp=$5 vdd=$6 vcc=$7
    cat > "build/corners/$name.spice" <<HEADER
* $name
.lib $models/cornerMOSlv.lib mos_$mos
.lib $models/cornerMOShv.lib mos_$mos
.lib $models/cornerRES.lib res_$passive
.lib $models/cornerCAP.lib cap_$passive
.lib $models/cornerHBT.lib hbt_$passive
.lib $models/cornerDIO.lib dio_$dio
.include $models/sg13g2_bondpad.lib
.temp $temp
.param vdd=$vdd
.param vcc=$vcc
HEADER
}

# CORNERS OF THE SPECIFICATION
corner tt_27C tt typ tt 27 1.2 2.5
corner ss_125C ss wcs ss 125 1.14 2.375
corner ff_m40C ff bcs ff -40 1.26 2.625

# START-UP FILE
{
    echo "set num_threads=1"
    for osdi in "$PDK_ROOT"/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $osdi"; done
} > build/spice/.spiceinit
