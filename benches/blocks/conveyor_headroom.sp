conveyor headroom, vds - vdsat of the signal path in both states at both cell currents

.include ../include/conveyor_fixture.sp

.control
set num_threads=1
op
set supply = "$&v(vdda)"

foreach high 1 0
  let hi_v = $high * $supply
  let hib_v = (1 - $high) * $supply
  alter vhi dc = $&hi_v
  alter vhib dc = $&hib_v

  * devices that carry signal current in this state
  if $high = 1
    set state = hi
    set nfet = ( mn1 mn2 mnt mn5 mc1 mm1 mc2 mm2 mnr mny mnc mnk )
    set pfet = ( mp3 mp4 mp5 mpp mpx mpz mpq mpr mpc mpk )
  else
    set state = lo
    set nfet = ( mn3 mn4 mn5 mc1 mm1 mc2 mm2 mnc mnk )
    set pfet = ( mp1 mp2 mpt mp5 mpp mpx mpxq mpz mpq mpc mpk )
  end

  foreach current -10u 10u
    alter icell dc = $current
    op
    if $current = -10u
      set tag = {$state}_n10
    else
      set tag = {$state}_p10
    end
    foreach device $nfet
      let margin = (@m.xdut.x{$device}.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.x{$device}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]) * 1e3
      echo "headroom_{$device}_{$tag}_mv = $&margin"
    end
    foreach device $pfet
      let margin = (abs(@m.xdut.x{$device}.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.x{$device}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])) * 1e3
      echo "headroom_{$device}_{$tag}_mv = $&margin"
    end
  end
end
.endc

.end
