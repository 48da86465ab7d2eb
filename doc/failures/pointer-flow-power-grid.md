# Pointer flow: the platform's power grid does not fit

## What failed

The first run of the stock flow on the pointer (`make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk finish`, ihp-sg13g2, core utilisation 30 %) stopped in the power grid step with PDN-0185: "Insufficient width (48.48 um) to add straps on layer TopMetal1".

## Cause

The platform's grid places TopMetal1 and TopMetal2 straps at a pitch of 75.6 um with an offset of 13.6 um. Synthesis gave 47 cells (722 um2), so the core was about 48 um wide, narrower than one strap pitch.

## Fix

`flow/pdn.tcl` keeps the platform's ring and Metal1 rails and places the TopMetal1 straps at a pitch of 20 um. The flow then ran through routing with no violation. The figures come from the routed layout.
