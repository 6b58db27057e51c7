* res_xhigh_po and res_high_po, body and heads, at three temperatures, 0.1 V across, tt models
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
xr a 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=10
va a 0 dc 0.1
xh b 0 0 sky130_fd_pr__res_high_po w=0.35 l=10
vb b 0 dc 0.1

.control
foreach t -40 27 125
  option temp = $t
  op
  let r = 0.1 / (-i(va))
  echo "resistance_ohm device=res_xhigh_po temp=$t value=$&r"
  let r = 0.1 / (-i(vb))
  echo "resistance_ohm device=res_high_po temp=$t value=$&r"
end
quit
.endc
.end
