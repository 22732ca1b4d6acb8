* psrr: supply to differential output, loop on, codes 0 and 7 at 20 and 120 uA, cathode on vpd and on a quiet node
.include benches/frontend.inc
.include spice/rx_core.spice
.include spice/juniper_rx.spice
.param code_bit=0 iphoto=20u
.include benches/psrr_receiver.inc

.control
set num_threads=1
foreach current 20u 120u
  foreach bit 0 1
    foreach quiet 0 1
      alterparam iphoto=$current
      alterparam code_bit=$bit
      if $quiet = 0
        alterparam rlink=1m
        alterparam rquiet=1e12
      else
        alterparam rlink=1e12
        alterparam rquiet=1m
      end
      reset
      op
      echo "* operating point" >> rails.txt
      print all >> rails.txt
      ac dec 20 1k 200meg
      let gain = db((v(out_p)-v(out_n))/v(vdd))
      if $quiet = 0
        echo "# code $bit$bit$bit at $current, cathode on vpd"
        wrdata gain_{$bit}{$bit}{$bit}_{$current}.dat gain
        meas ac gain_db max gain
        print gain_db
      else
        echo "# code $bit$bit$bit at $current, cathode on a quiet node"
        wrdata gain_quiet_{$bit}{$bit}{$bit}_{$current}.dat gain
        meas ac gain_quiet_db max gain
        print gain_quiet_db
      end
      destroy
    end
  end
end
.endc
.end
