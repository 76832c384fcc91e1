* control loop margin and bias held across the cell range, in one WE state

Vinject ca_gate loop_break dc 0 ac 1
Vreturn loop_break ca_sense 0
Iinject 0 loop_break dc 0 ac 0
Vbreak_x x_gate x_drive 0
Vbreak_tz tz_gate tz_sense 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save ca_gate loop_break vinject#branch vreturn#branch re ce we vdda hi_source weh_source wel_source cmd_source vwe_meter#branch
set loop_gate = ca_gate

* solution resistance swept with Ru at 100 Ohm, then Ru swept with 1k of solution
set rsol_list = ( 1k 10k 100k 1meg 10meg 1k 1k 1k 1k 1k )
set ru_list = ( 100 100 100 100 100 1k 10k 100k 1meg 10meg )

set n = 0
echo "case we_hi rsol ru command iset ecmd error_mv re ce iwe vdda" > cases.txt
foreach pair 1 2 3 4 5 6 7 8 9 10
  alter r.xcell.rsol = $rsol_list[$pair]
  alter r.xcell.ru = $ru_list[$pair]
  foreach command 0.5 1.5 2.6
    alter vcmd dc = $command
    foreach current -10u 0 10u
      * a current that drops more than 1 V across Ru is left out, because at 1 MOhm and up it puts 10 V or more
      * across the double layer, which no cell holds
      let drop = abs($current) * $ru_list[$pair]
      if drop le 1
        alter iset dc = $current
        op
        let high = v(hi_source) gt 0.1
        let ecmd = high * v(weh_source) + (1 - high) * v(wel_source) - v(cmd_source)
        let error_mv = 1000 * (v(we) - v(re) - ecmd)
        let iset_value = $current
        set row = "$&high $rsol_list[$pair] $ru_list[$pair] $&v(cmd_source) $&iset_value $&ecmd $&error_mv $&v(re) $&v(ce) $&i(vwe_meter) $&v(vdda)"
        source benches/include/double_injection.sp
        echo "$n $row" >> cases.txt
      end
    end
  end
end
echo "cases = $n"
rusage time
.endc
