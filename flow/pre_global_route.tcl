# One access point a pin is enough on this block's rows and takes a quarter of the default's
# time. The setting stays for the flow's own pin access, which follows.
pin_access -min_access_points 1
