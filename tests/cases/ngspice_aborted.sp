lowest node over a window, with a source that latches its own node at 1.5 ns
* The B source asks its node for its own value plus one once time passes 1.5 ns, which has no
* solution, so the transient stops there while the window of the minimum runs to 3 ns.
vin in 0 pwl(0 0 1n 0 1.1n 1.2)
rin in node 1k
blatch node 0 v = time > 1.5e-9 ? v(node) + 1 : 0
.control
tran 1p 3n
meas tran lowest min v(in) from=0.5n to=3n
print lowest
.endc
.end
