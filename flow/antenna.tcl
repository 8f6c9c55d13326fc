# Diodes go on every net within 20 % of its antenna ratio while the routes are still global.
# The check after detailed routing then finds nothing to mend, and the router is spared a
# second pin access and its rip-up passes, which cost more than the whole global route.
repair_antennas -ratio_margin 20 -iterations 3
check_placement -verbose
