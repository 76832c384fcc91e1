conveyor headroom, vds and vdsat of the signal-path units in both states at both cell currents

.include ../include/conveyor_fixture.sp

* runs only through measure.headroom, which matches the units on the simulated netlist and sets $probes
.control
set num_threads=1
op
set supply = "$&v(vdda)"

foreach high 1 0
  let hi_v = $high * $supply
  let hib_v = (1 - $high) * $supply
  alter vhi dc = $&hi_v
  alter vhib dc = $&hib_v
  if $high = 1
    set state = hi
  else
    set state = lo
  end

  foreach current -10u 10u
    alter icell dc = $current
    op
    if $current = -10u
      set tag = {$state}_n10
    else
      set tag = {$state}_p10
    end
    echo "condition $tag"
    foreach unit $probes
      echo "probe $unit"
      show $unit : vds vdsat
    end
  end
end
.endc

.end
