# sleep feeds the setup-critical count registers and the hold-critical clamp register from one
# port, and the stock hold repair declines to buffer a net whose setup slack is near zero. So
# hold is repaired once more here, and setup is left to the repair after global routing.
repair_timing -hold -allow_setup_violations -hold_margin $::env(HOLD_SLACK_MARGIN) -verbose
detailed_placement
