* one Vctrl map point at point_v, held through 10 Ohm on the map's series resistors unless map_settled
alterparam vc1 = $&point_v
alterparam vc2 = $&point_v
alterparam vc3 = $&point_v
reset
if $?map_settled = 0
  foreach map_r $map_hold
    alter $map_r = 10
  end
end
.include map_point.inc
