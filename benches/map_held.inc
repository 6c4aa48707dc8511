* one Vctrl map point at point_v on the sources of map_set, held through 10 Ohm on the map's series
* resistors unless map_settled
foreach map_s $map_set
  alter $map_s dc = $&point_v
end
if $?map_settled = 0
  foreach map_r $map_hold
    alter $map_r = 10
  end
end
.include map_point.inc
