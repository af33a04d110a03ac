Output glitch after pd falls
============================

The wake-up bench measures out's largest excursion beyond its level at pd falling and its final level, between pd falling and ready rising (wakeup.glitch_mv), vcm's largest distance outside the span between its level at pd falling and its final level over the same time (wakeup.vcm_excursion_mv), and out's largest distance from vcm while clamp is high (wakeup.out_clamp_mv). Out fell 576 mV below vcm at tt, 265 mV at ss_cold and 1001 mV at ff_hot for about 1 us just after pd fell, and had settled long before ready. vcm fell from its keeper level to 45 mV at tt, 0.11 V at ss_cold and 0.14 V at ff_hot for 2 to 3 us, and at ff_hot then rose to 1.55 V. The clamp dragged v1 and v2 with it. The wake-up bench gave vcm_excursion_mv 861 and out_clamp_mv 340 at tt. The keeper also held vcm 92 mV below its operating level at ss_cold and 162 mV above it at ff_hot.

Cause
-----

The start-up kick pulled vfp and vbpd to vss within 20 ns of pd falling, while vbnd, vfn and vcn were still at vss. In every conveyor M18 then sourced current into node a, M16 passed it to b, and M19 was off, so b rose to about 0.9 V and every class AB stage pulled: CC4's X stage pulled vcm down and the Z outputs of CC1 and CC2 pulled v1 and v2 down. vcn came up last, about 0.6 us after pd fell, so none of the input stages could take control back before then. Without the kick, vfp and vbpd sat 0.7 V above vdd, because their clamps let go while the vddc of every conveyor rose from about 1 V to vdd and lifted the gates, and the 0.25 uA feeds then took several microseconds to bring them down.

In power-down vcm_ref and the bias's vcm pin (vref) floated at 1.52 and 1.72 V at ff_hot, and CC4 followed vcm_ref to 1.55 V as soon as it was biased. The keeper was a self-biased inverter of LVT PMOS against regular NMOS, whose trip point moves with the ratio of the two across corners. Once the lines were in order, the input pairs of CC4 and CC6 lifted vcm_ref by about 0.2 V as their tails rose (see the note on vcm_ref lifted by the input pairs at wake-up).

Attempt
-------

The output switch pair (MOUTN, MOUTP) was moved from pd to the sequencer's clamp signal before vcm was mended, so that out stays tied to vcm until count 14. Out then followed vcm down to 0.12 V at tt, and the glitch grew to 849 mV at tt and 951 mV at ff_hot (wake-up bench at each corner, first clock phase), so the change was dropped until vcm was held.

Fix
---

The bias now brings its lines up so that no class AB stage gets more drive on one side than its input stage can correct:

- The clamps on vbp, vfp and vbpd let go about 0.1 us after pd falls (200 kOhm and 0.5 pF on their gates), once every vddc and vddb has risen, so these lines start at vdd instead of 0.7 V above it.
- MU1, which brings vfp down with the kick, is W 0.42, L 1 instead of W 2, L 0.5, so vfp lands near its level rather than at vss. MU2 on vbpd is W 0.42, L 2, so that M18 does not lead M19.
- MUC lifts vcn with the kick, so the cascodes of every input stage conduct when vbn comes up, and MUP (W 0.42, L 6) brings vbp down with it, so vfn, vbnd and vcn follow in time at ss_cold.
- A keeper of two alike LVT PMOS halves holds vcm_ref at vdd/2 in power-down, and a pd switch ties vref to it. CC4 ties its input to its output in power-down (MT), so vcm and vcm_ref start from one level.
- The keeper on vcm in the clamp cell has a lower half of LVT PMOS alike the upper half, with its gate on its own drain and its body at vcm, so it sits at vdd/2. With CC4's input tied to its output, vcm rests at 0.900, 0.810 and 1.061 V at tt, ss_cold and ff_hot in a probe of the wake-up deck, against operating levels of 0.920, 0.859 and 0.992 V. The level at ff_hot is lifted by leakage into vcm in power-down.

With vcm held, MOUTN and MOUTP follow clamp, at three times the width of the reset switches so that out keeps within 30 mV of vcm while CC5 starts.

The wake-up bench (`signoff sim signoff/leoc.toml wakeup` at each corner, schematic cells) gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - wakeup.vcm_excursion_mv (row at most 30)
     - 223.6
     - 103.2
     - 355.3
   * - wakeup.out_clamp_mv (row at most 30)
     - 8.5
     - 22.3
     - 6.9
   * - wakeup.glitch_mv
     - 124.4
     - 2.4
     - 326.3
   * - wakeup.settling_error_pct
     - 0.119
     - 0.053
     - 0.114
   * - wakeup.ready_us
     - 27.75
     - 27.75
     - 27.75

vcm no longer collapses, and out stays with vcm while clamped, but the vcm row stays open. What is left is the charge that the input pairs of CC4 and CC6 give back to vcm_ref as their tails rise, which lifts vcm_ref, and vcm with it, for 1 to 2 us (see the note on vcm_ref lifted by the input pairs at wake-up). The cures found for it cost the function row its margin, so they are not in the circuit. A later run of the same bench on this circuit gave 78.8 mV at tt with code 15, so the tt figure above depends on the code. The bias now has a start-up window that holds vcm_ref and speeds vfp, and the figures with it are given in that note, together with the slow vfp that leaves every class AB stage without its push side for about 1.5 us.

With those cures in place, the wake-up bench gave 27.9, 30.8 and 32.1 mV at tt, ss_cold and ff_hot, and a smaller effect was left. At ff_hot CC4 rang about vcm_ref by up to 80 mV for about 1 us after pd fell, because vbpd reaches its level only about 1.5 us after pd falls there and CC4's push side is weak until then. Probes of the wake-up deck that changed the kick strengths moved the excursion between the corners rather than below 30 mV at all three: MUP at L 8 gave 23, 28 and 41 mV at tt, ss_cold and ff_hot, against 22, 35 and 37 mV at L 6 in the same probe, and MU2 at L 3 tipped ss_cold to pull (134 mV). The kick's strength would have to follow its own length, which is longest at ss_cold.
