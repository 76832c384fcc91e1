conveyor current gain and offset with z held at vref

.csparam vdd_v = {vdd}
.include ../include/conveyor_fixture.sp

.control
set num_threads=1
save vz#branch vwe#branch

foreach state 1 0
  if $state = 0
    alter vhi dc = 0
    alter vhib dc = vdd_v
  end
  foreach current -10u -5u 0 5u 10u
    alter icell dc = $current
    op
    let iwe = i(vwe)
    let iz = i(vz)
    echo "point conveyor $state $&iwe $&iz"
    destroy op1
  end
end
.endc

.end
