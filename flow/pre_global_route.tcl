# Pin access before global routing

# Ask for one access point a pin. The default search takes about ten times as long on this
# kit's cells, and the router keeps the setting for the flow's own pin_access call that follows.
pin_access -min_access_points 1
