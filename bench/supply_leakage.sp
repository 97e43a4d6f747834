* supply_leakage : current between VDD and VSS through the tap and the spacer
XTAP  VDDT VSS JU_TAP
XFILL VDDF VSS JU_FILL1
VTAP  VDDT 0 {vdd}
VFILL VDDF 0 {vdd}
VGND  VSS  0 0

.control
op
let tap_na  = abs(i(VTAP)) * 1e9
let fill_na = abs(i(VFILL)) * 1e9
echo "tap_supply_na = $&tap_na"
echo "fill_supply_na = $&fill_na"
.endc
.end
