Second review of the plan: cases that held
==========================================

Five cases were raised by reading the plan and the specification; none was simulated when raised. Each is
restated here in short, with what the project did. The project's review table, ``docs/review.md``, names the
test or run that guards each of them (C1 to C5) beside the first review's R1 to R8.

C1. The turn bit can start with the wrong parity
------------------------------------------------
The gated ring had no reset, so after a power-up the counter and the half-turn bit ``h`` could be cleared with the
ring held on either side of the ``h`` edge; near each count edge the decode then takes the wrong turn, 14 states
off, often enough that lock never holds for 32 cycles. It held for the plan. ``yl_gro`` now has ``rst``, which
forces the ring to state s = 4 while ``yl_gcnt`` is cleared by the same net, so the parity rule of
``docs/blocks.md`` holds from every reset. The ``tdc`` bench resets the ring from several earlier states and counts
wrong decodes (``reset_errors``, an own row held to zero at ss).

C2. The fine DAC cannot follow temperature in lock
--------------------------------------------------
In lock only the fine code moves, over about a tenth of the frequency; the beta-multiplier's current, and so the
ring, drifts with temperature faster than that span allows over a SoC's warm-up. It held for the plan. The DCO's
bias was since flattened over temperature (``yl_bias``: 20 to 26 uA within 2% from -40 to 125 C at each corner),
which slows the drift but does not remove the need: a slow tracking current that recentres fine in lock, and a model
case that ramps temperature in lock, are not built yet and stand in ``signoff/pending``.

C3. Gain trim at an uncontrolled phase
--------------------------------------
FLL leaves the phase anywhere in the PFD's range, so the open-loop gain measurement can cross the PFD's edge or
read a pulse that ends after the logic samples, giving a wrong or negative gain. It held for the plan. The dividers
now restart from a reference edge (``div_rst`` is registered on the reference's rising edge in ``yl_ctrl``), which
the loop bench uses. The gain trim itself is not built yet; the rule that each FLL and GAIN window starts with a PFD
reset and a divider restart, and the logic-bench sweep of the starting phase, stand in ``signoff/pending``.

C4. Relock never repeats the range search
-----------------------------------------
After a large temperature change the old range may hold no band that reaches the target, and a relock that falls
back only to the band search reports a failure although another range would lock. It held for the plan. The rule,
that a saturated FLL after loss of lock falls back to the range search, is written into ``yl_ctrl``'s description of
the later states and stands in ``signoff/pending`` with its logic-bench case.

C5. Gain trim steps past the end of the fine DAC
------------------------------------------------
A fine code that settles within 16 codes of either end makes the gain trim's +-16 steps clamp, which reads the gain
too low and sets the bandwidth too high. It held for the plan. The rule, that after FLL a fine code below 16 or
above 111 counts as saturated (move a band, repeat FLL), is written into ``yl_ctrl``'s description of the later
states and stands in ``signoff/pending`` with its relock case.
