# Shell functions of the rail's run scripts, sourced by them; each script
# sets $script (its name in messages) first.

die() {
    echo "$script: $*" >&2
    exit 1
}

# corner name to process, supply, temperature and resistor/capacitor corner
corner_line() {
    case $1 in
        tt)          echo "tt 1.20 27 typ" ;;
        ss_1v08_m40) echo "ss 1.08 -40 wcs" ;;
        ss_1v08_125) echo "ss 1.08 125 wcs" ;;
        ff_1v32_m40) echo "ff 1.32 -40 bcs" ;;
        ff_1v32_125) echo "ff 1.32 125 bcs" ;;
        sf_1v20_27)  echo "sf 1.20 27 typ" ;;
        fs_1v20_27)  echo "fs 1.20 27 typ" ;;
        ff_1v08_m40) echo "ff 1.08 -40 bcs" ;;
        *) die "unknown corner '$1'" ;;
    esac
}

# The schematic with an ammeter between the rail's output and the
# inverters' supply: metered_netlist IN OUT [RAIL_ONLY]. With RAIL_ONLY 1
# the TIA's own devices get no mismatch.
metered_netlist() {
    awk -v rail_only="${3:-0}" '
        /^\.subckt tia / { in_tia = 1 }
        /^\.ends/ { in_tia = 0 }
        in_tia && rail_only && /^XM_/ { print $0 " mm_ok=0"; next }
        /^xrail VDD VCORE VSS NREF NB core_rail$/ {
            print "xrail VDD VCORE_RAIL VSS NREF NB core_rail"
            print "Vcore_meter VCORE_RAIL VCORE 0"
            found++
            next
        }
        { print }
        END { if (found != 1) exit 1 }
    ' "$1" > "$2" || die "$1: no single core_rail instance in tia"
}

# The lines of a deck on the metered TIA after its title: the corner's
# models, the TIA and its sources, V_C at VDD / 2. deck_body CORNER INCLUDE
# [SUFFIX], where SUFFIX "_mismatch" takes the mismatch models.
deck_body() {
    set -- $(corner_line "$1") "$2" "${3:-}"
    models=$PDK_ROOT/$PDK/libs.tech/ngspice/models
    cat <<EOT
.lib $models/cornerMOSlv.lib mos_$1$6
.lib $models/cornerRES.lib res_$4$6
.lib $models/cornerCAP.lib cap_$4
.temp $3
.include $5
Vdd vdd 0 $2
Vvc vc 0 {$2 / 2}
Xtia in out vc vcore vdd 0 tia
Cpd in 0 0.5p
EOT
}
