# Tuning set and held-out set of the clock nets (read by wirereduce/split.py).
#
# [tuning]: what `--order auto` plays back (linear playback) to choose each
#   method's order: every net at every slew, every load and both edges (the full grid). Tuning results
#   choose an order; they judge no model.
# [heldout]: what the sign-off's clock bench plays back with the transistor driver and sinks,
#   2 points a net, slews >= 20 ps (the bench's step rule and CI budget). Held-out results are the only ones
#   that judge a model. The order choice reduces these nets only to check k <= n/4 and plays none of them.
#
# The two sets share no net, no slew and no load (wirereduce/split.py fails the file otherwise).
# Units: slews in ps (10-90 % of the ramp), loads (cload, per sink pin) in fF.

[tuning]
# RC clock trees. ht1 (4 sinks, 20 unknowns) is too small to tune on; ht3 (64 sinks) is a study net, run
# outside CI.
nets = ["ht2", "br1", "br2", "br3"]
slews_ps = [10.0, 40.0, 160.0]
loads_ff = [0.5, 2.0]
# RLC meshes choose their own orders (orders.toml [prima_rlc], [hprima_rlc]) at the same slews and loads:
# PRIMA at q = 1 on an RLC mesh is refused (G~_xx singular, a pole at s = 0), which would otherwise push every
# RC net to q = 2, unreduced at these sizes (k = 2 p > n/4). mesh2: 5 x 5 nodes at a 20 um pitch.
rlc_nets = ["mesh2"]

[heldout]
nets = ["ht4", "br4"]       # ht4: H-tree, 16 sinks; br4: branch net, 8 sinks
rlc_nets = ["mesh3"]        # 7 x 7 RLC mesh at a 24 um pitch, 4 sinks
# each point a pair [slew (ps), cload (fF)], played on every held-out net
points = [[20.0, 1.0], [80.0, 4.0]]
