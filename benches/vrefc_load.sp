* VREFC load regulation from no load to the CDAC's largest average current

.include ../build/netlist/refgen.spice
.include ../build/netlist/ladder.spice

vdd vdd 0 {vdd}
ren vdd en 1k
vhold hold 0 0
xref vrefc vrefl en hold vdd 0 refgen
xlad vrefl t0 t1 t2 t3 t4 en 0 ladder
cload vrefc 0 200p
iload vrefc 0 0

.control
dc iload 0 290u 5u

* check that the operating point is the running one before taking figures
let vrefc_idle = v(vrefc)[0]
let vrefc_full = v(vrefc)[length(v(vrefc)) - 1]
let hn_idle = v(xref.hn)[0]
let vrefc_load_mv = (vrefc_idle - vrefc_full) * 1e3
let vrefc_offset_mv = (vrefc_idle - hn_idle) * 1e3
if abs(vrefc_idle - 0.9) gt 0.05
  echo "error: VREFC at $&vrefc_idle V, the operating point is not the running one"
  quit 1
end
echo "vrefc_v = $&vrefc_idle"
echo "vrefc_full_v = $&vrefc_full"
echo "vrefc_offset_mv = $&vrefc_offset_mv"
echo "vrefc_load_mv = $&vrefc_load_mv"
.endc

.end
