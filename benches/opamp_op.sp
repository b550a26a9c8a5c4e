opamp_op
* ------------------------------------------------------------------------------
* opamp_op.sp : saturation margins of both op-amps in every state
* ------------------------------------------------------------------------------

* The drawn op-amp's loop runs extracted (opamp_loop_corner_bias.sp), whose
* devices are renumbered, so the device report is a bench of its own on the
* schematic.

.include opamp_bias_feeds.sp
.include opamp_states.sp

* ------------------------------------------------------------------------------
* Saturation report
* ------------------------------------------------------------------------------
* Margin is vds - vdsat. The kit's BSIM4 gives both of a PMOS as positive
* source-to-drain values (xm1p at tt: vds 0.565 V, vdsat 0.060 V), so the same
* difference serves both types, and a device whose drain and source have
* swapped reads negative. Left out: the bias chain, the CMFB switches and
* sense capacitors, and the Rz devices xmzp and xmzn, which work in triode.

.control
set num_threads=1
set states = ( a r b c d f p i )

* input pair
set pfet_lvt = ( xm1p xm1n )

* tail, fold loads, second-stage drivers
set pfet = ( xmpt1 xmpt2 xmpt3 xmpt4 xmpt5 xmpt6
+ xmtp1 xmtp2 xmtp3 xmtp4 xmtp5 xmtp6 xmtn1 xmtn2 xmtn3 xmtn4 xmtn5 xmtn6
+ xm2p1 xm2p2 xm2p3 xm2p4 xm2p5 xm2p6 xm2p7 xm2p8 xm2p9 xm2p10
+ xm2n1 xm2n2 xm2n3 xm2n4 xm2n5 xm2n6 xm2n7 xm2n8 xm2n9 xm2n10 )

* fold sinks, cascodes, second-stage sinks
set nfet = ( xmsp1 xmsp2 xmsp3 xmsp4 xmsp5 xmsp6 xmsp7 xmsp8 xmsp9
+ xmsn1 xmsn2 xmsn3 xmsn4 xmsn5 xmsn6 xmsn7 xmsn8 xmsn9 xmkp xmkn
+ xmlp1 xmlp2 xmlp3 xmlp4 xmlp5 xmlp6 xmlp7 xmlp8 xmlp9 xmlp10
+ xmln1 xmln2 xmln3 xmln4 xmln5 xmln6 xmln7 xmln8 xmln9 xmln10 )

op

foreach k $states
  echo "state $k"
  let least = 1e3
  set device = none

  foreach d $pfet_lvt
    let margin = @m.x{$k}.{$d}.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.x{$k}.{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    echo "  x{$k}.{$d} $&margin"
    if margin < least
      let least = margin
      set device = x{$k}.{$d}
    end
  end

  foreach d $pfet
    let margin = @m.x{$k}.{$d}.msky130_fd_pr__pfet_01v8[vds] - @m.x{$k}.{$d}.msky130_fd_pr__pfet_01v8[vdsat]
    echo "  x{$k}.{$d} $&margin"
    if margin < least
      let least = margin
      set device = x{$k}.{$d}
    end
  end

  foreach d $nfet
    let margin = @m.x{$k}.{$d}.msky130_fd_pr__nfet_01v8[vds] - @m.x{$k}.{$d}.msky130_fd_pr__nfet_01v8[vdsat]
    echo "  x{$k}.{$d} $&margin"
    if margin < least
      let least = margin
      set device = x{$k}.{$d}
    end
  end

  echo "least_saturated $device"
  echo "saturation_margin_v = $&least"
end
.endc

.end
