# sleep feeds the setup-critical count registers and the hold-critical clamp register from one
# port, and the stock hold repair declines to buffer a net whose setup slack is near zero, so the
# clamp's own load is repaired here with the setup side left to the check that follows
repair_timing -hold -allow_setup_violations -hold_margin $::env(HOLD_SLACK_MARGIN) -verbose
detailed_placement
