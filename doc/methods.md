# Methods

wirereduce reduces the parasitic network of an ASAP7 clock net or of a local supply grid to a small linear
model, and a model is trusted only after it has been played back in ngspice against the flat net. All methods
start from one MNA pencil of the net. Elmore and AWE fit the moments of the pencil loaded with the sink pins.
PRIMA projects the pencil onto a Krylov subspace by congruence, and hierarchical PRIMA does the same block by
block before it reduces the glued blocks again. On a supply grid each block also carries Norton currents
computed by IEKS. The hierarchical method and IEKS follow *HiPRIME: Hierarchical and Passivity Reserved
Interconnect Macromodeling Engine for RLKC Power Delivery* (DAC 2002), called the paper below.

Inside the code resistance is held in kohm, conductance in mS, capacitance in fF, inductance in nH, time in ps,
s in rad/ps, voltage in V and current in mA, so that kohm x fF = ps and nH / kohm = ps. SPICE text is written in
SI units.

## MNA in port-node form

A net is stamped as the paper's eq. (1), G x + C dx/dt = B u (the paper, section 2). The unknowns are the
internal node voltages followed by one current per inductor. With N stamped from the resistors, E the incidence
of the inductors, Q from the capacitors and H the inductance matrix (M = k sqrt(L1 L2) for each K element off
the diagonal),

    G = [N  E; -E^T  0],    C = [Q  0; 0  H]

The ports (the driver pin, then the sink pins in net order) are kept apart from the states x:

    [G_xx  G_xp; G_px  G_pp] [x; u] + [C_xx  0; 0  C_pp] d/dt [x; u] = [0; i_p]

The states obey G_xx x + C_xx dx/dt = B u with B = -G_xp, and the ports see the admittance

    Y(s) = G_pp + s C_pp + G_px (G_xx + s C_xx)^-1 B

Port-node form requires C_xp = 0, so a capacitor between a port and an internal node is refused. Each of the
following faults would leave G_xx or C_xx singular and is refused when the net is stamped.

| check | the net is refused when |
|---|---|
| DC path | an internal node reaches no port and no ground through R or L |
| inductor loop | inductors close a loop over internal nodes, the ports and ground taken as one node |
| coupling | a K element joins an inductor to itself, repeats a pair or has \|k\| >= 1 |
| inductance | the H block of a group of coupled inductors fails its Cholesky factorisation |
| capacitance | a node with capacitance does not reach ground through capacitors |

An internal node without capacitance carries no state. These nodes are removed by the Schur complement on G,
G_rr <- G_rr - G_re N_ee^-1 G_er, and C_rr is unchanged because C_er = 0. A group of them joined by resistors
must have a resistor to a node with capacitance, a port or ground. The map v_e = -N_ee^-1 G_er [x; u] is kept,
so the voltage and the moments of any original node can still be reported.

The moments of the port-to-state transfer about s = 0 come from one sparse LU of G_xx:

    m_0 = G_xx^-1 B,    m_(j+1) = -G_xx^-1 C_xx m_j

The admittance moments are Y_0 = G_pp + G_px m_0, Y_1 = C_pp + G_px m_1 and Y_j = G_px m_j for j >= 2. The total
capacitance of a pencil is 1^T Y_1 1, the charge drawn when all ports move together by 1 V.

For a clock net the pencil that PRIMA reduces is read from the case's `net.spef` and holds the net's own R, C
and L only. Pin capacitance and bench loads are not stamped into it, to avoid counting a sink's pin capacitance
twice when the model is played back with transistor sinks.

## Elmore

Elmore works on the loaded net. Each sink pin receives a grounded capacitor of its Liberty pin capacitance plus
the bench point's cload, and only the driver pin is a port, driven by a voltage. The sink pins are then internal
nodes, and the Elmore delay at sink j is T_D,j = -m_1,j. A sink pin without capacitance has been eliminated, and
its moment is recovered through the elimination map.

The driver sees the O'Brien-Savarino pi model fitted to the first three admittance moments of the driver port:

    C1 = y2^2 / y3  (far),    R = -y3^2 / y2^3,    C2 = y1 - C1  (near)

Moments with y1 <= 0, y2 >= 0 or y3 <= 0 fit no pi model and are refused.

For playback the Elmore model is a subcircuit with the pi model at the driver pin and one pole at each sink pin,
H_j(s) = m_0,j / (1 + s T_D,j). The DC gain m_0,j must equal 1 within 1e-9, which holds on a net with no DC path
to ground, and T_D,j must be positive. The subcircuit is built like the AWE model below.

## AWE

AWE fits a transfer function of the loaded pencil with the [q-1/q] Pade approximant of its first 2q moments.
Time is first scaled by tau, the geometric mean of |f_(k+1) / f_k| over consecutive nonzero moments, so that the
Hankel matrix of mu_k = f_k / tau^k does not depend on the time unit. The denominator comes from the q x q
Hankel system

    sum_(j=1..q) b_j mu_(k-j) = -mu_k,    k = q .. 2q-1

and the numerator from a_i = sum_(j=0..i) b_j mu_(i-j). The 2-norm condition number of the Hankel matrix is
reported for each fit. Above 1e12 the system is singular to working precision and the order has no fit. The
poles are the roots of the denominator. Fewer than q roots, or two poles closer than 1e-6 of the larger
magnitude, also give no fit, because the residues of a repeated pole cancel. The residues are N(p_i) / D'(p_i),
and the fit is returned to s as a sum of r_i / (s - p_i).

A sink's fit is the approximant of its voltage transfer H_j(s) from m_0 .. m_(2q-1). The driving point needs
another form. An RC driving point draws no DC current, so y_0 must vanish (|y_0| at most 1e-9 of the largest
conductance of the pencil), and a fit of Y(s) itself has a pole with Re > 0 at any q >= 2. The driving point is
therefore fitted as Y(s)/s from y_1 .. y_2q and multiplied by s afterwards. A real pole p_i < 0 with a positive
residue r_i becomes a series RC branch to ground,

    R_i = 1 / r_i,    C_i = -r_i / p_i

and the C_i sum to y_1. A complex pole, or a real pole with r_i <= 0 or p_i >= 0, gives no positive R and C.
Such a branch is reported as unrealisable with its pole and residue, and it is not clipped.

A fit that has a pole with Re >= 0 is unstable. The pole is counted and reported, and it is not reflected or
dropped. In the order sweep AWE has a model at order q only when all sinks have a stable fit at q and the
driving point's fit at q is stable and realisable.

The models that are played back fall back per pin, as RICE does (Ratzlaff and Pillage, *RICE: Rapid
Interconnect Circuit Evaluation Using AWE*, IEEE Trans. CAD, 1994). Each sink takes the highest order q' <= q
whose fit has every pole at Re < 0, and the driving point the highest whose fit is also realisable. At q' = 1 a
sink's fit is the single pole -1/T_D, which is stable on every RC net, so a pin has no model only where no order
down to 1 gives one. The order q' of each pin is written into the subcircuit's header, the results file's
`order` column and the bench's output, with the count of sink-edges whose order fell below q (`awe_fallback`).
A load with a pin that has no model at any order is a miss, recorded with its reason, and its sink-edges count
as unmeasured.

In the Elmore and AWE subcircuits the driver pin carries C_near and one series RC per branch. Each sink pin is a
unity-gain voltage source driven by the sum of its pole sections, each section a 1 fF state node fed by VCCS
from the driver voltage. Nothing on a sink pin loads the driver, because the pin capacitance is already in the
loaded pencil. The subcircuit is run in ngspice (`.op`, and `.ac` at the least dominant-pole magnitude over the
sinks) and compared with the Python transfer functions within the limit of the realisation check below.

## PRIMA

PRIMA (the paper, section 2, and step A2.1 of its Figure 2) projects the pencil onto the block Krylov subspace
about s0 = 0,

    K_q(A, R) = colsp(R, A R, .., A^(q-1) R),    A = -G_xx^-1 C_xx,    R = G_xx^-1 B

G_xx is factored once. Block 0 holds the columns of R, and block j holds A applied to the columns kept in block
j-1. Each column is orthogonalised by modified Gram-Schmidt against the columns kept so far, and the pass is
repeated once. A column is deflated when its norm is zero before orthogonalisation or at most tol after it, with
tol = 1e-10 times the largest norm of a column of R. The test is absolute, so a column that shrinks by
cancellation is dropped instead of being normalised into noise. The loop stops after q blocks or when a block
keeps no column, and V is n x k with k <= q p.

The congruence uses W = diag(V, I_p):

    G~_xx = V^T G_xx V,   C~_xx = V^T C_xx V,   B~ = V^T B,   G~_px = G_px V

G_pp and C_pp are kept, so the port rows of eq. (1) are not approximated, and the model matches the first q
block moments of Y(s).

A model is a reduction only while k <= n/4, n being the state count of the flat pencil after elimination. A
model with k > n/4 is written by `wirereduce reduce` and marked `unreduced`. The clock bench does not play it,
and an order that gives one on a tuning or held-out net fails the order choice.

G_xx, the shifted pencils and the reduced matrices are factored by one checked LU routine, sparse or dense. A
pivot at or below 1e-14 of the largest entry of the matrix is refused, and so is a solve that returns a value
that is not finite. A singular pencil therefore fails with the name of its matrix instead of giving rounding
noise.

Congruence keeps passivity but not the rank of G~_xx. At q = 1 on the RLC mesh case mesh2 the reduced G~_xx has
a pole at s = 0 to working precision (*PRIMA at orders 1, 2, 4, 6: linear playback against the flat net*), and
its moments and total capacitance are then rounding. A reduced G~_xx whose 2-norm condition exceeds 1e12 is
refused, whatever pivots a particular machine happens to meet.

## Passivity check

The paper, section 3.4, Theorem 1, states that Y(s) of a congruence-reduced model is positive real when C~ is
symmetric and nonnegative definite and G~ + G~^T is nonnegative definite. The check takes the whole reduced
pencil, ports included,

    G~ = [G~_xx  -B~; G~_px  G_pp],    C~ = diag(C~_xx, C_pp)

and a second check, independent of the first, evaluates Y~(jw) on the imaginary axis. An eigenvalue test passes
when the least eigenvalue is not below -1e-10 times the largest eigenvalue magnitude of the matrix.

| condition | passed when |
|---|---|
| C~ symmetric | max\|C~ - C~^T\| <= 1e-12 max\|C~\| |
| G~ + G~^T nonnegative definite | (G~ + G~^T)/2 passes the eigenvalue test |
| C~ nonnegative definite | C~ passes the eigenvalue test |
| Y~(jw) + Y~(jw)^H nonnegative definite | it passes the eigenvalue test at 20 frequencies |

The 20 frequencies are log-spaced between the least and the largest pole magnitude of Y~(s). A single pole
magnitude is widened by a decade on either side, and a model with no finite nonzero pole uses 1e-3 to 1e3
rad/ps. A block of the wrong shape, a value that is not finite or a Y~(jw) that cannot be computed is an error,
not a pass.

## Realisation as an ngspice subcircuit

A passive model is written as an ngspice subcircuit in real modal form. C~_xx is factored as L L^T, and a failed
Cholesky factorisation is an error, since C~_xx is not regularised. With z = L^T x the model becomes

    dz/dt = A z + B_z u,    i_p = C_z z + G_pp u + C_pp du/dt
    A = -L^-1 G~_xx L^-T,   B_z = L^-1 B~,   C_z = G~_px L^-T

When G~_xx is symmetric (an RC model) A is symmetric and its orthogonal eigendecomposition is used. Otherwise
the eigenvectors are turned into real 1 x 1 blocks and 2 x 2 blocks [[sigma, omega], [-omega, sigma]] for each
pole pair. If the eigenvector matrix has a condition number above 1e8, the dense form (T = I) is kept and the
figures say so. A pole at s = 0 (least |lambda| at most 1e-13 of the largest) is an error.

ngspice's absolute tolerances are in volts, so each state block is divided by its largest DC response to a unit
port voltage and moves by about 1 V. A dense state can be the difference of two nearly cancelling modes, so
there the largest response over DC and the three check frequencies is used.

| entry of the realised matrices | element |
|---|---|
| state i | node `xI` with 1 fF to ground |
| diagonal entry a < 0 of A | resistor of 1/\|a\| kohm to ground |
| other nonzero entry a of A or B_z | VCCS into `xI` of a x 1e-3 S |
| nonzero entry c of C_z (mS) | VCCS from the port to ground, controlled by `xI` |
| G_pp, symmetric | resistors between ports and to ground (a VCCS where negative) |
| G_pp, not symmetric | one VCCS per nonzero entry |
| C_pp | capacitors between ports and to ground |

A port row sum below 1e-12 of the row's largest entry is rounding and writes no branch to ground. The modal form
writes about k + 2kp state elements, against k^2 + 2kp for the dense form.

The admittance and the total capacitance of the realised matrices are compared with the model before any
simulation. ngspice then runs p copies of the subcircuit, copy j with `ac 1` at port j and distinct DC port
voltages from 0.1 to 0.9 V, and `.op` and `.ac` are compared with Y~(s). The three check frequencies are
log-spaced from half the least to twice the largest pole magnitude (0.01, 0.1 and 1 rad/ps without states). A
comparison must hold within 1e-6 relative to the largest entry of the reference. Where port currents cancel, the
divisor is not taken below 1e-6 of the largest branch current meeting at a port, because the simulator's
round-off scales with those currents.

`wirereduce reduce` runs these steps in order. It checks that `net.sp` and `net.spef` carry the sha256 recorded
in `net.json`, reduces the SPEF pencil, and applies the passivity check and the G~_xx condition limit. The
model's total capacitance 1^T Y~_1 1 must equal the SPEF `*D_NET` total within the same relative limit before
the model is realised and run in ngspice. Only a model that passes all checks is written, as
`CASE/models/METHOD_qQ.sp` and `.json` (`hprima_qQ_bN` for the hierarchical method). A failed model is not
written, and an earlier file of the same name is removed so that no stale model stands in for it.

## Hierarchical reduction

Hierarchical PRIMA follows steps A1, A2.1 and A3 of the paper's Figure 2.

The partition (A1) works on the connected R/L graph of the net, whose vertices are the ports and the nodes with
capacitance. A group of capacitance-less nodes joined by R or L (a via, or the node between a segment's R and L)
becomes a unit edge between the vertices it touches. Recursive spectral bisection cuts a part meant for b blocks
into floor(b/2) and the remaining blocks, with vertex counts in proportion, along the Fiedler vector of its
graph Laplacian. The vector's sign is fixed by the first vertex by name, and entries within 1e-9 of the largest
magnitude are ordered by node name, so the partition does not depend on the machine. A capacitance-less group
goes whole to the lowest-numbered block among its vertices, so no such node becomes a common port. Any other
element whose nodes lie in two blocks goes to the lower-numbered one, and a K element must lie inside one block.
The common ports u_ij of eq. (8) are the nodes touched by elements of two or more blocks.

A block (A2.1) is stamped as the paper's eq. (3), its ports being the net's ports it touches followed by its
common ports. It is reduced by PRIMA at the block order, which is q unless stated, and Theorem 1 is checked on
the block model. A block model with k > n/4 is reported and still used, because the size rule applies to the
final model. A block whose G~_xx exceeds the condition limit of PRIMA stops the method, since the glued pencil
would then be singular.

The glue (A3, eq. (8)) stamps the whole pencil of each block model at its states and at its ports. The unknowns
are the block states followed by the common ports that are no port of the net, and the row of a common port sums
the port currents of the blocks that meet there. A capacitance between a common port and a port of the net is
refused (C_zu = 0). A common port without capacitance is eliminated on G' as in the MNA section, and a G'_ee
with a condition number above 1e12 is refused. The second level (eq. (9)) runs the block Arnoldi of PRIMA on the
glued pencil at order q, with the net's ports as ports, followed by the congruence with diag(V', I_p). The
k <= n/4 rule of the final model uses n of the flat pencil. The method is refused when a block or the final
model fails Theorem 1, when ||V^T V - I||_max exceeds 1e-10 at either level, or when the first q block moments
of the final model differ from those of the glued pencil by more than 1e-8 relative.

When the block order is at least q, the range of diag(V_1, .., V_N, I) holds the first q block moments of the
flat net. The second level then spans the Krylov subspace of flat PRIMA, and the final model has the Y(s) of
flat PRIMA. The hierarchy changes the cost of the reduction, not its result (*Hierarchical PRIMA against flat
PRIMA: size, time and linear playback*).

## IEKS moments and Norton currents

A load is a finite PWL current read from a file of `#` comment lines and `TIME_PS CURRENT_MA` lines. It behaves
as a SPICE PWL source, and two points at one time are a jump. A source must have at least two points, finite
values and times that do not decrease, and its first and last values must be 0 as read.

The PWL is written in the ramp form of the paper's eq. (5). At the distinct breakpoint tau_k the value jumps by
da_k and the slope changes by dgamma_k. The Laplace transform expanded in s gives eq. (6),

    u~_n = sum_k [ da_k beta_k^(n+1) + dgamma_k beta_k^(n+2) ],    beta^(l) = (-tau)^l / l!,    n = -2 .. M

with the da term dropped at n = -2. Each sum is taken with one rounding (`math.fsum`). By Lemma 1 (the paper,
section 3.2.1) u~_-2 and u~_-1 vanish for a source that starts and ends at zero. They are checked against a
tolerance of 1e-12 times the sum of the magnitudes of the terms they add.

The Norton currents of a block (step A2.2, eq. (4)) are the currents at its ports with the ports shorted:

    G_xx x + C_xx dx/dt = B' i_g(t),    i_N = G_px x + D i_g(t)

B' holds minus the multiplicity in the row of a sink's node, a sink on a port node feeds D, and a sink on an
eliminated node is mapped through the elimination. i_N flows from the short into the block and is positive while
the sinks draw, so ngspice reads it as minus the current of a 0 V source from the port to ground.

Time is scaled by T, the latest delayed breakpoint, which keeps the norms comparable and leaves the span
unchanged. In the block form the sinks are grouped by waveform and arrival (one cell's PWL at one clock
arrival), and each group g with its column b_g of B' gives M moment vectors of eq. (7),

    x_g,0 = G_xx^-1 b_g u''_g,0,    x_g,m = G_xx^-1 (b_g u''_g,m - (C_xx / T) x_g,(m-1)),    u''_m = u~_m / T^(m+1)

so V spans the block Krylov space of G_xx^-1 B' and its moments. The summed form adds every sink into one column
(b = B' with the sources' moments summed), as the paper's eq. (7) writes it, and keeps at most M vectors whatever
the number of sources. The vectors are orthonormalised into V with one re-orthogonalisation, vector by vector in
the summed form and in blocks in the block form. A vector is deflated when its norm after orthogonalisation is at
most 1e-10 of the largest term it sums, so sources that cancel meet a floor of their own size. The block form is
the default. The rail keeps the summed form for now, because with the block form grid6's h/2 check came to 0.136
of the bound at its step of 0.05 ps (signoff/pending, `brief:rail:ieks_block`). The reduced block is integrated by backward Euler at a fixed step h from rest, with
one LU of G~ + C~/h. The trapezoidal rule rings on the R-L segments, whose sqrt(LC) is far below any practical
step, and backward Euler damps that mode (*Review 2 probes: AWE driving point (case 2), trapezoidal ringing on
rail R-L segments (case 3)*).

The Norton check runs the same shorted block in ngspice (`decks/shorted_block.sp`, gear, tmax h/2 unless stated)
and compares IEKS at h and at h/2 at ngspice's time points. The Norton ratio is the worst |i_N - i_ref| over
ports and time divided by the Norton bound and must be at most 1 at both steps.

## The rail

The rail applies HiPRIME to a supply grid loaded by the supply currents of the flops. A grid case is an N x N
mesh at a given pitch. Neighbouring nodes are joined by a segment of R = 0.2 ohm, in series with L = 1.0 pH on
an RLC grid, and each node has C = 0.024 fF to ground. These are the paper's values (section 4), and
`wirereduce rail --check-segments` restates them on the ASAP7 layers. On-die decoupling, a series R and C at
each node, can be added. Bumps sit on a lattice every B nodes, centred in the grid, each a series R and L from
its grid node to a port tied to the ideal supply at 0 V. The droop at a node is therefore -v.

The loads are PWL files written by `wirereduce currents` from one clock rise and fall of each sink cell. The
leakage (the mean current before the rise) becomes a DC source, and the rest is clipped to a window that starts
and ends at zero and compacted by least squares to at most 64 breakpoints, keeping charge and peak within 1 %.
Times count from the 50 % point of the rising CLK, so a load takes its clock arrival as its delay.

The grid is cut into bx x by rectangles that share one line of nodes. A segment goes to the first block that
holds both of its nodes, and the bump R and L stay at the top level, so the flat run and the hierarchical run
both carry them without approximation. A block's ports are its cut nodes followed by its bump nodes. A grid port
is assigned the nearest bump node (the lower bump index on a tie), and the own droop of a port is
v_bump - v_port, the part of the droop caused by the grid itself.

The case's `net.sp` must carry the sha256 recorded in `net.json`, and at the case's corner the grid built again
from its PWL files must equal `net.sp` byte for byte. The window ends 20 ps after the latest delayed breakpoint,
rounded up to a whole number of steps h. Each block must meet the port budget q p <= n_x/4 before any reduction,
and its PRIMA model must come out reduced and pass Theorem 1. Its Norton currents are computed by IEKS at h and
at h/2, and the Norton current of the leakage is solved at DC from the whole block pencil.

The block models and the top elements are glued into one pencil sharing the port nodes (eq. (8)), and the Norton
currents and leakage are drawn out of the port nodes. The glued pencil is integrated directly, without a
second-level reduction, by backward Euler with one LU of G + C/h from the DC solution with the leakage alone,
once at h and once at h/2. Two flat references are made, a backward Euler solve of the whole grid at h in Python
and an ngspice run of `net.sp` with gear at tmax, each bump tied to a 0 V source. Each port is compared with
ngspice at ngspice's time points, the model taken linearly between its steps.

The run stops with an error, and gives no figure, when a reference cannot be trusted. The flat Python solve must
agree with ngspice within a tenth of the bound at all ports, at ngspice's time points and again at every
breakpoint of the delayed PWLs (`breakpoint_share`), each solution taken straight between its own points. The
glued model at h must differ from the model at h/2 by less than a tenth of the bound. The h/2 comparison is made
at the steps of h only, so a step error that sits at a breakpoint between two steps is seen by the comparison at
the breakpoints, not by the h/2 check.

The step rule guards against ringing that a fixed step cannot resolve. The poles lambda of the glued pencil are
computed, and a pole with a positive real part is an error. A pole is oscillatory when Im lambda > 0 and its
damping ratio -Re lambda / |lambda| is below 1/sqrt(2), where |H(jw)| starts to show a resonant peak. Its
residue is the envelope of its free ringing under the Norton drive at h/2, integrated in closed form on each
step and taken at each port on vdd - v and on the own droop. A pole whose residue exceeds a tenth of a port's
bound needs h <= T/40 and tmax <= T/40, with T = 2 pi / Im lambda. A bump also forms a tank with the grid
capacitance nearest to it (s^2 L + s R + 1/C = 0). An oscillatory tank must meet the same rule unless all poles
of the glued pencil within a factor of 2 of its frequency have residues under a tenth of the bound. With no pole
near it the residue of the tank is unknown and the rule applies. The rule is checked with the bounds of the flat
Python solve before ngspice runs and again with those of ngspice. A failure names the pole, and the cure is a
different bump or decoupling model, not a looser rule.

The control replaces each block by its ports tied into one node, which carries the block's total capacitance,
the sum of its Norton currents and its leakage. Ports shared by blocks merge their nodes, and the top elements
stay as they are. With a 2 x 2 split all ports land on one node, the control's own droop is zero, and its ratio
is 20 at any port whose own peak exceeds 20 mV. Its ratio on vdd - v alone is printed beside it as
`control_ratio_vdd`.

`wirereduce rail CASE --size-load` solves the grid once at DC with the loads scaled to 1 mA of total peak
current and prints the own droop per mA at each port, which sizes the load for the vacuity bound below. Under
the sign-off (`--signoff`) the corner comes from $SIGNOFF_CORNER, and $SIGNOFF_HEADER must state its temperature
and supply. The one load cell that $SIGNOFF_NETLIST defines has its supply current made afresh from that
netlist, and the change of its charge and peak against the committed file is printed. Without options the rail
runs at q = 5 on 2 x 2 blocks with h = 0.05 ps, an ngspice tmax of 0.2 ps and M = 16 IEKS moments.

## Benches and their bounds

### The bounds

A clock model is judged on the delay from CLK at 50 % to the sink pin at 50 % and on the 10-90 % slew at the
sink pin, at each held-out sink, edge and point:

    error = model - flat,    ratio = |error| / max(5 % |flat|, 2 ps)

The 2 ps floor is counted as deciding only where it is strictly larger than 5 % of |flat|. A rail model is
judged at each grid port over time, on the droop vdd - v and on the own droop, and the larger ratio counts:

    bound = max(5 % of the port's flat peak, 1 mV)

The Norton bound is 5 % of the peak port current, which in the rail is the largest over all blocks. Each bench
also has a control that must fail and a vacuity figure that keeps the floor from deciding.

| sign-off row | figure | bound | meaning |
|---|---|---|---|
| `clock_prima` | `prima_ratio` | at most 1 | worst ratio of the accepted PRIMA models |
| `clock_prima_unmeasured` | `prima_unmeasured` | 0 | expected held-out sink-edges without a ratio |
| `clock_hprima` | `hprima_ratio` | at most 1 | the same for hierarchical PRIMA on 2 blocks |
| `clock_hprima_unmeasured` | `hprima_unmeasured` | 0 | as for PRIMA |
| `clock_control` | `lumped_ratio` | at least 2 | the lumped control fails, so the bench can tell a bad model |
| `clock_wire_delay` | `wire_delay_ps` | at least 10 ps | largest flat wire delay, GCLK at 50 % to the sink pin at 50 % |
| `clock_sim_noise` | `sim_noise_ratio` | at most 1 | result of the noise check |
| `clock_elmore`, `clock_awe` | `elmore_ratio`, `awe_ratio` | at most 1 | printed only (stretch) |
| `rail_droop` | `droop_ratio` | at most 1 | worst port ratio |
| `rail_droop_unmeasured` | `droop_unmeasured` | 0 | grid ports without a finite ratio |
| `rail_norton` | `norton_ratio` | at most 1 | worst Norton ratio over blocks, at h and h/2 |
| `rail_peak_droop` | `grid_droop_mv` | at least 20 mV | largest flat own droop over ports and time |
| `rail_control` | `control_ratio` | at least 2 | the tied-port control fails |

### The clock bench

The driver's transistor netlist (ICGx2_ASAP7_75t_SL, ENA at vdd, SE at 0) drives the net, flat or as a model
subcircuit, into the transistor netlist of each sink. The sinks hold D, SE and SI low and RESETN and SETN high,
their outputs are open, and each sink pin also carries the point's cload. One run makes one rise and one fall of
CLK. CLK rests low until 50 ps, so the gate's latch holds ENA, then rises in a straight ramp whose full swing is
the slew times the kit header's derate over the span between its slew thresholds. Each ramp is followed by
a settling time of six of the net's own time constants before the falling ramp or the end of the run. The time
constant is R_th C_tot, the driver's Thevenin resistance (the larger of the two edges at the point's slew, as
in linear playback below) times the net's total capacitance with each sink's larger pin capacitance and the
point's cload at every sink pin. In a flat run the sink pins and GCLK must lie within 1 % of the swing of their
rail at the start of each edge and at the end, so a window that is too short fails the point.

Flat, model and control runs use the same options: gear, tmax = min(2 ps, slew/5), `rshunt=1e12` to give a
floating storage node in a sink a DC path, and the tolerances reltol 1e-3, abstol 1e-12 A, vntol 1e-6 V and
chgtol 1e-14 C written into the deck. KLU is used, and the sparse solver reruns a whole point that KLU fails. A
point is cached under the sha256 of its expanded deck and its settings, so a rebuilt model does not meet an old
entry.

| model | how it is built |
|---|---|
| PRIMA, hierarchical PRIMA | `reduce` at the order committed in `tests/cases/orders.toml`, from the SPEF; an RLC net takes the order chosen on the RLC tuning nets |
| Elmore, AWE | per net and cload, from the loaded pencil with each sink's mean rise and fall pin capacitance |
| lumped control | the net's total capacitance in one capacitor at GCLK, each sink pin tied to GCLK by 1e-3 ohm |

A hierarchical PRIMA model whose realised Y(s) equals the PRIMA model's of the same net within 1e-6 relative, at
20 frequencies from a tenth of their slowest pole to ten times their fastest, is the same model. It is not
played again: PRIMA's figures are carried under its name, and the output, the results file (`carried_from`) and
the report say so.

A missing crossing fails a flat point. In a model run a sink and edge without a crossing in its window is a
measured outcome and counts as unmeasured, while any other failed run stops the bench with exit status 1. Only
passive, realised and reduced models are compared, so a model that was not written and an `unreduced` model also
leave their sink-edges unmeasured. No ratio is printed for a method with nothing compared. `floor_share` gives
the share of flat delay and slew values whose bound is the 2 ps floor.

Each net must show on its own that the bound can tell a bad model. `lumped_ratio` is the least over the nets of
each net's worst control ratio, and `wire_delay_ps` the least over the nets of each net's largest flat wire
delay, each net's own figure printed beside them. The wire part, from GCLK at 50 % to the sink pin at 50 %, is
compared on its own as well (`METHOD_wire_ratio`, and `lumped_wire_ratio` per net for the control).

The noise check runs one flat point again (the first point of the first case) with the four tolerances ten times
tighter. `sim_noise_ratio` is the largest change of a delay or slew figure divided by a tenth of its bound. The
held-out nets and points are listed in `tests/cases/split.toml`, and a held-out slew must be at least 20 ps,
where the step rule still gives a 2 ps step.

### Linear playback and the order choice

Linear playback drives the net, flat or as a model, with an ideal ramp through the driver's Thevenin resistance,
and loads each sink pin with its Liberty pin capacitance for that edge plus cload. R_th is the slope of the CLK
to GCLK delay of the project's Liberty between its two smallest loads, divided by ln 2. A point takes
milliseconds. The run ends at

    t_stop = t_start + ramp + 10 (R_th C_tot + T_D,max)

with C_tot and T_D,max from the loaded Elmore analysis, and a flat run must have settled by then. A pin that
does not cross fails the point. Linear playback chooses orders and judges no model.

`tests/cases/split.toml` holds a tuning set (nets, slews and loads, played as a full grid) and a held-out set
(nets and points). The two sets share no net, slew or load. RLC nets stand in lists of their own (`rlc_nets`)
in both sets and choose their own orders (`prima_rlc`, `hprima_rlc`) on the RLC tuning nets at the same slews
and loads, so that an RLC mesh, whose PRIMA model at q = 1 is refused for a singular G~_xx, never moves the RC
nets' order. For PRIMA and hierarchical PRIMA the orders
q = 1 .. 8 are tried in turn. An order passes when all tuning models are written, the worst linear-playback
ratio over the tuning nets is at most 0.5, and k <= n/4 holds on the tuning and the held-out nets. The held-out
nets are reduced to read k and n only and are not played. For AWE a model is built per tuning net, load and
edge, at that edge's pin capacitance, checked in ngspice and played at its own load and edge. An AWE order
passes when all such models exist and the worst ratio is at most 0.5. AWE has no k <= n/4 rule, because a Pade
fit is not a projection of the net.

The smallest passing order is committed in `tests/cases/orders.toml` with the steps seen. A method with no
passing order is recorded as `no_order`. The bench then plays no model for it, and its expected sink-edges count
as unmeasured. `--order auto` derives the orders again and rewrites the file, and the orders check derives them
again and compares the file by value, with worst ratios allowed to move by 1e-4.

### The rail bench

The rail bench is `wirereduce rail tests/cases/grid6 --signoff`, run once per corner. Beside the sign-off
figures it prints the floor shares of the deciding, vdd and own bounds, the step and reference agreement
(`h_h2_share`, `flat_python_share`) and the run times, and it writes one row per port.

## The report and the pending list

`wirereduce report` reads the bench's `bench_CORNER.csv` files and, with `--rail`, the rail's `rail_CORNER.csv`
files. It runs no simulation. A results file opens with `# KEY: VALUE` lines naming its run (case, corner,
commit, command and the sha256 of each case file) and ends with `# rows: N`. A file without them, a file cut
short, a corner that differs from the file name, or a case file whose sha256 on disk no longer matches is
refused. Stored errors and ratios are recomputed from their flat and model values within 1e-9 relative, so a
hand-edited file fails.

The clock table gives per method, net and corner the worst delay and slew error in ps and in % of |flat|, the
worst ratio and where it occurred, and the corner's `model extrapolation` flag. A model passes when its worst
ratio is at most 1, at least one point was compared and no sink-edge is unmeasured. The lumped control gets no
verdict and is listed apart, and signed errors are shown as histograms. The rail section gives the worst port
ratio and the droop that set it, the largest peak and own droop, the control's worst ratio and the floor shares.

A miss becomes a row `brief:miss:METHOD/NET/CORNER` of `signoff/pending` with its measured worst error. The rows
stand in one block between a begin and an end comment line, and `--update-pending` rewrites that block and
nothing else. `--check-pending` exits 1 when the rows and the results differ in either direction.

Rows are compared by value. Two texts agree when their words are equal and each pair of numbers differs by at
most 5e-5 of the larger or by one unit in the finer last written digit, whichever is larger. Whole numbers must
be equal. The tolerance lies below the bench's own rerun noise and above the last-digit differences seen between
two machines.

## Measured results

Measured figures are kept in the short reports under `doc/results/`, each of which names the command and commit
that made it.

| subject | report |
|---|---|
| PRIMA reduction time and realised size | *PRIMA: reduction time against pencil size, realised elements against the flat net* |
| PRIMA orders in linear playback | *PRIMA at orders 1, 2, 4, 6: linear playback against the flat net* |
| AWE conditioning | *AWE order sweep: Hankel conditioning, unstable poles and linear-playback error at q = 1..10* |
| hierarchical PRIMA | *Hierarchical PRIMA against flat PRIMA: size, time and linear playback* |
| clock bench | *Clock bench: PRIMA and the lumped control against the flat net, transistor driver and sinks* |
| IEKS | *IEKS Norton currents against ngspice of the same shorted grid* |
| rail speed | *The rail's speed: HiPRIME against flat backward Euler and flat ngspice* |
| segment values | *The paper's segment values on the ASAP7 layers* |
| review probes | *Review 2 probes: AWE driving point (case 2), trapezoidal ringing on rail R-L segments (case 3)* |
| characterisation | *Liberty against the sign-off's ngspice runs, per cell and corner* and *KLU against the sparse solver, characterisation decks at ss* |
