# Tuning set and held-out set of the clock nets (architecture section 8.2; read by wirereduce/split.py).
#
# [tuning]: what `--order auto` plays back (linear playback, architecture section 7.5) to choose each
#   method's order: every net at every slew, every load and both edges (the full grid). Tuning results
#   choose an order; they judge no model.
# [heldout]: what the sign-off's clock bench plays back with the transistor driver and sinks (section 7.4),
#   2 points a net, slews >= 20 ps (section 10; design review O5 and B1). Held-out results are the only ones
#   that judge a model. The order choice reduces these nets only to check k <= n/4 and plays none of them.
#
# The two sets share no net, no slew and no load (wirereduce/split.py fails the file otherwise).
# Units: slews in ps (10-90 % of the ramp), loads (cload, per sink pin) in fF.

[tuning]
# RC clock trees, the kind the held-out set holds. ht1 (4 sinks, 20 unknowns) is too small to tune on; ht3
# (64 sinks) is a study net, run outside CI (design review B4). mesh2 (an RLC mesh) is out: no held-out net is
# an RLC net, and its PRIMA model at q = 1 is refused (G~_xx singular, a pole at s = 0; see
# doc/results/linear-playback.md), which by the order rule would push every RC net to q = 2, unreduced at
# these sizes (k = 2 p > n/4).
nets = ["ht2", "br1", "br2", "br3"]
slews_ps = [10.0, 40.0, 160.0]
loads_ff = [0.5, 2.0]

[heldout]
nets = ["ht4", "br4"]       # ht4: H-tree, 16 sinks; br4: branch net, 8 sinks
# each point a pair [slew (ps), cload (fF)], played on every held-out net
points = [[20.0, 1.0], [80.0, 4.0]]
