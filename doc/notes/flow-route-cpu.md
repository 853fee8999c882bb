# Flow: detailed routing took most of the CPU budget

## What failed

The flow bench must stay within 10 CPU minutes. The first run took 25 CPU minutes. With the
clock tree fixed (see the note on the clock root), detailed routing alone still took 1014 CPU s
and global routing 129 s.

## Cause

Pin access took 108 CPU s, and it runs twice, in global routing and again in detailed routing.
Each routing iteration took 1.5 to 4 CPU minutes. The platform's own gcd design shows the same on
this machine: 160 CPU s of pin access for 399 instances. By default the router looks for several
access points on every pin. Asked for one, the same pin access took 12 CPU s, so the search for
more is where the time goes.

## Fix

The flow asks for one access point a pin: `pin_access -min_access_points 1` in a hook before
global routing (the router keeps the setting for the flow's own call), and
`-min_access_points 1` in `DETAILED_ROUTE_ARGS`. Pin access then takes 12 CPU s, and a routing
iteration about 50 CPU s. Utilization went from 40% to 55% as well. The block is smaller, but an
iteration takes no less time. The router reaches zero violations in four iterations, and the
whole bench takes 420 to 455 CPU s and 5 to 5.5 minutes of wall time (three runs).
