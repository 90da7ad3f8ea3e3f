* SETTLED START
* Newton's iteration does not reliably find the amplifier's point from a start at VCM: with the
* feedback stacks' femtoampere nodes, the bias loops of hp_bias and the twelve well drivers, it fell
* to the rails or ended on ngspice's transient fallback in most mismatch samples at tt and ss_cold.
* The circuit itself always reaches its point from the state that the hard settle leaves. So the
* deck runs three times. The first pass solves the held state (held = 1), where the switches hold
* sump, sumn and OUT on VCM. The second starts from it, releases it as its sources give and runs
* 30 s, long enough for the stacks and the bias loops to settle. The third is the deck itself, from
* the end of that transient, where op and each analysis converge at once. Each pass hands the next
* the nodes of the analog part outside the extracted core as nodesets (nodesets.inc), because the
* clocked decks' transient did not find its own point from the held state without them. Only the
* third pass reaches the deck's analyses, so the figures are printed once. The deck needs a held
* parameter that drives settle_q and settle_out_q, and its file name in settled_deck where it is not
* signoff's run.sp.
*
* In the decks with the control logic's transistors the second pass is 0.5 s (settled_time),
* because there ngspice's step stays under 30 ms: 2 s took 3 minutes at tt, so 30 s would take 45.
* From its end op converged at the deck's gmin in most runs at ss_cold and ff_hot, while at tt
* op_check's ladder raised gmin to 1e-14 or 1e-13 S, and every run prints the gmin it used. After
* 50 ms the step and startup benches at tt found no point at any gmin.
if $?settled_pass
else
  if $?settled_deck
  else
    set settled_deck = run.sp
  end
  alterparam held=1
  reset
  if $?settled_held
    set settled_pass
    optran 1 1 1 100n 10u 0
    option method=trap
    option gmin=$gmin
    if $?settled_time
    else
      set settled_time = 30
    end
    tran 1u $settled_time 0 1
  else
    set settled_held
    optran 0 0 0 1n 1u 0
    option gmin=$gmin
    op
  end

  * NODESETS FROM THE LAST POINT
  set settled_nodes = ( out vcm inp inn )
  foreach settled_name sump sumn ct_b vbp vbn vbf son fon vwn vwt
    set settled_nodes = ( $settled_nodes xdut.xopen.{$settled_name} )
  end
  foreach settled_name es ef t2 t4 grs grf drs drf en_b hpf_b settle_b fast_b either_b nor1 nor2
    set settled_nodes = ( $settled_nodes xdut.xopen.xhb.{$settled_name} )
  end
  foreach settled_name 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
    set settled_nodes = ( $settled_nodes xdut.xopen.xhb.xnt2.x{$settled_name} )
  end
  foreach settled_string 3 4 5 6 7
    foreach settled_name 1 2 3 4 5 6 7 8
      set settled_nodes = ( $settled_nodes xdut.xopen.xhb.xpt{$settled_string}.x{$settled_name} )
    end
  end
  foreach settled_name 1 2 3
    set settled_nodes = ( $settled_nodes xdut.xopen.xhb.xptf.x{$settled_name} )
  end
  foreach settled_name midp midn park_b inject_b hold_b settle_b settle_out_b
    set settled_nodes = ( $settled_nodes xdut.xopen.xsw.{$settled_name} )
  end
  foreach settled_name settle settle_out fast park inject hold
    set settled_nodes = ( $settled_nodes xdut.{$settled_name} )
  end
  foreach settled_side p n
    foreach settled_name n1 n2 n3 n4 n5
      set settled_nodes = ( $settled_nodes xdut.xopen.xr{$settled_side}.{$settled_name} )
    end
    foreach settled_element 1 2 3 4 5 6
      set settled_stack = xdut.xopen.xr{$settled_side}
      set settled_nodes = ( $settled_nodes {$settled_stack}.w{$settled_element} {$settled_stack}.g{$settled_element} {$settled_stack}.q{$settled_element} )
      set settled_nodes = ( $settled_nodes {$settled_stack}.xe{$settled_element}.w {$settled_stack}.xe{$settled_element}.ws {$settled_stack}.xe{$settled_element}.wk )
      set settled_nodes = ( $settled_nodes {$settled_stack}.xe{$settled_element}.cp {$settled_stack}.xe{$settled_element}.cn )
      foreach settled_name 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
        set settled_nodes = ( $settled_nodes {$settled_stack}.xe{$settled_element}.xwt.x{$settled_name} )
      end
    end
  end
  echo "* nodesets from the settled run" > nodesets.inc
  foreach settled_name $settled_nodes
    let settled_value = v({$settled_name})
    if $?settled_pass
      let settled_value = settled_value[length(settled_value) - 1]
    end
    echo ".nodeset v($settled_name)=$&settled_value" >> nodesets.inc
  end
  echo "rudbioamp, from the settled start" > settled.sp
  echo ".include $settled_deck" >> settled.sp
  echo ".include nodesets.inc" >> settled.sp
  source settled.sp
  quit
end
