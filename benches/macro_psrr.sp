* macro_psrr: supply to differential output of the whole macro, loop on, codes 0 and 7 at 20 and 120 uA, cathode on vpd
.include benches/frontend.inc
.include spice/rx_core.spice
.include spice/juniper_rx.spice
.param code_bit=0 iphoto=20u
.include benches/psrr_receiver.inc

.control
set num_threads=1
foreach current 20u 120u
  foreach bit 0 1
    alterparam iphoto=$current
    alterparam code_bit=$bit
    reset
    op
    echo "* operating point" >> rails.txt
    print all >> rails.txt
    ac dec 20 1k 200meg
    let gain = db((v(out_p)-v(out_n))/v(vdd))
    echo "# code $bit$bit$bit at $current"
    meas ac gain_db max gain
    print gain_db
    destroy
  end
end
.endc
.end
