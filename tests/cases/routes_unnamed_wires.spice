* a wire with no net name
C0 gate m1_100_200# 1f
