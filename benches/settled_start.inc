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
* HELD PASSES ON THE OUTPUT GATES
* A deck with the control logic's transistors (held_dut.inc) sets settled_gates. Its two held passes
* then run on the analog part with the logic's output gates alone, as the ac bench does, with each
* flip-flop at its reset value, which is where the logic sits in those passes (RST_N low, CLK
* still): the settled start writes a held_amplifier of those gates (held_gates.inc) and loads it
* ahead of the deck, whose own held_amplifier ngspice then ignores as a redefinition. With the
* flip-flops' transistors in the held passes ngspice's step stays under 30 ms, so that 30 s would
* take about 45 minutes at tt, and after a shorter settle op_check's ladder has more to do there
* (Runs outside CI, Run times at the typical corner). The third pass is the deck itself, with the
* whole logic.
*
* THE SETTLED POINT
* The transient pass also keeps the point that it ends on, against VCM (settled_ref_* from the
* nodes, settled_point_* from the devices as point_read.inc reads them). op_check's point check
* accepts the deck's own point within its bound of this point or of VCM (op_error.inc).
if $?settled_pass
else
  if $?settled_deck
  else
    set settled_deck = run.sp
  end
  if $?settled_held
    * The second pass's deck holds held = 1 from its own last line (below), so it needs no reset.
    set settled_pass
    optran 1 1 1 100n 10u 0
    option method=trap
    option gmin=$gmin
    tran 1u 30 0 1
  else
    if $?settled_gates
      * The held deck on the output gates is loaded here; its own run of this file goes on below.
      if $?settled_gates_loaded
      else
        set settled_gates_loaded
        echo "* the analog part with the control logic's output gates at their reset state" > held_gates.inc
        echo ".subckt held_amplifier vdd vss inp inn vcm tstep en en_logic mode clk rst_n hpf settle_pin out" >> held_gates.inc
        echo "XOPEN vdd vss inp inn vcm tstep en hpf park inject hold settle settle_out fast out out rudbioamp_open" >> held_gates.inc
        echo "XGS vss en_logic vss vss vdd vdd settle ext_nand2b_1" >> held_gates.inc
        echo "XGO vss en_logic vss vss vdd vdd settle_out ext_nand2b_1" >> held_gates.inc
        echo "XGF en_logic vss vss vss vdd vdd fast ext_and2_0" >> held_gates.inc
        echo "XGP inject vss vss vdd vdd park ext_buf_2" >> held_gates.inc
        echo "XGI vdd vss vss vdd vdd inject ext_clkinv_1" >> held_gates.inc
        echo "XGH vss vss vss vdd vdd hold ext_clkinv_1" >> held_gates.inc
        echo ".ends" >> held_gates.inc
        echo "rudbioamp, held, on the control logic's output gates" > settled.sp
        echo ".include held_gates.inc" >> settled.sp
        echo ".include $settled_deck" >> settled.sp
        echo ".param held=1" >> settled.sp
        remcirc
        source settled.sp
        quit
      end
    else
      alterparam held=1
      reset
    end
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
  if $?settled_pass
    * The point that the settled transient ends on, against VCM, one of op_check's two references.
    let settled_ref = v(xdut.xopen.sump) - v(vcm_src)
    let settled_ref = settled_ref[length(settled_ref) - 1]
    set settled_ref_sump = "$&settled_ref"
    let settled_ref = v(xdut.xopen.sumn) - v(vcm_src)
    let settled_ref = settled_ref[length(settled_ref) - 1]
    set settled_ref_sumn = "$&settled_ref"
    let settled_ref = v(out) - v(vcm_src)
    let settled_ref = settled_ref[length(settled_ref) - 1]
    set settled_ref_out = "$&settled_ref"
    let settled_ref = v(xdut.xopen.xrp.n3) - v(vcm_src)
    let settled_ref = settled_ref[length(settled_ref) - 1]
    set settled_ref_midp = "$&settled_ref"
    let settled_ref = v(xdut.xopen.xrn.n3) - v(vcm_src)
    let settled_ref = settled_ref[length(settled_ref) - 1]
    set settled_ref_midn = "$&settled_ref"
    * the same point as an analysis's own point is read from its devices (point_check.inc)
    .include point_read.inc
    set settled_point_sump = "$&point_sump"
    set settled_point_sumn = "$&point_sumn"
    set settled_point_out = "$&point_out"
    set settled_point_midp = "$&point_midp"
    set settled_point_midn = "$&point_midn"
  end
  echo "rudbioamp, from the settled start" > settled.sp
  if $?settled_gates
    if $?settled_pass
    else
      echo ".include held_gates.inc" >> settled.sp
    end
  end
  echo ".include $settled_deck" >> settled.sp
  echo ".include nodesets.inc" >> settled.sp
  if $?settled_pass
  else
    echo ".param held=1" >> settled.sp
  end
  * ngspice keeps every circuit it has loaded, about 1.1 GB each with the logic's transistors, so
  * the pass's own circuit is removed before the next is loaded.
  remcirc
  source settled.sp
  quit
end
