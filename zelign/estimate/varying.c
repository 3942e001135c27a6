#include <float.h>
#include <math.h>

/* The build passes the SHA-256 of this file, which the loader compares with the file it finds */
const char *source_digest(void)
{
    return SOURCE_DIGEST;
}

/* Element values of one reduced model, in the order of response.ELEMENTS */
typedef struct {
    double r_driven, c_driven, c_coupling, c_held, r_held;
} Model;

typedef struct {
    double driven_node, held_node;
} State;

/* Terms of a reduced model that do not change with its resistances */
typedef struct {
    Model model;
    double i11, i12, i22;
} Prepared;

static Prepared prepare(const Model *model)
{
    double first = model->c_driven + model->c_coupling, second = model->c_held + model->c_coupling;
    double inverse = 1.0 / (first * second - model->c_coupling * model->c_coupling);
    Prepared found = {*model, second * inverse, model->c_coupling * inverse, first * inverse};
    return found;
}

/* One interval of a reduced model from times[k] to times[k + 1], its source linear between the two
   samples. Each port conductance is held at the mean of its values at the two samples, which makes
   the solve second order in the interval where holding it at sample k made it first order.
   Returns 0, or 1 where the system has no two distinct decaying modes. */
static int step(const Prepared *p, double r_source, double next_r_source, double r_term, double next_r_term,
                double drive, double next_drive, double h, State *state)
{
    double driven = 0.5 / (p->model.r_driven + r_source) + 0.5 / (p->model.r_driven + next_r_source);
    double held = 0.5 / (p->model.r_held + r_term) + 0.5 / (p->model.r_held + next_r_term);
    double a11 = -p->i11 * driven, a12 = -p->i12 * held, a21 = -p->i12 * driven, a22 = -p->i22 * held;
    double b1 = p->i11 * driven, b2 = p->i12 * driven;
    double trace = a11 + a22, determinant = a11 * a22 - a12 * a21;
    double spread = trace * trace / 4 - determinant;
    double root = sqrt(spread > 0.0 ? spread : 0.0);
    if (!(root > 0.0) || !(determinant > 0.0))
        return 1;
    double fast = trace / 2 - root, slow = trace / 2 + root;

    /* Sylvester's formula for exp(A h) */
    double first_exp = exp(fast * h), second_exp = exp(slow * h), gap = 1.0 / (fast - slow);
    double m11 = (first_exp * (a11 - slow) - second_exp * (a11 - fast)) * gap;
    double m12 = (first_exp - second_exp) * a12 * gap;
    double m21 = (first_exp - second_exp) * a21 * gap;
    double m22 = (first_exp * (a22 - slow) - second_exp * (a22 - fast)) * gap;

    /* Particular solution for a source linear in the interval */
    double slope = (next_drive - drive) / h, reciprocal = 1.0 / determinant;
    double u1 = -b1 * slope, u2 = -b2 * slope;
    double ramp1 = (a22 * u1 - a12 * u2) * reciprocal, ramp2 = (-a21 * u1 + a11 * u2) * reciprocal;
    double v1 = ramp1 - b1 * drive, v2 = ramp2 - b2 * drive;
    double offset1 = (a22 * v1 - a12 * v2) * reciprocal, offset2 = (-a21 * v1 + a11 * v2) * reciprocal;

    double d1 = state->driven_node - offset1, d2 = state->held_node - offset2;
    state->driven_node = m11 * d1 + m12 * d2 + offset1 + ramp1 * h;
    state->held_node = m21 * d1 + m22 * d2 + offset2 + ramp2 * h;
    return 0;
}

static double driven_port(const Model *model, double drive, double r_source, double node)
{
    return drive - (drive - node) * r_source / (model->r_driven + r_source);
}

static double held_port(const Model *model, double r_term, double node)
{
    return node * r_term / (model->r_held + r_term);
}

/* Reduced models under resistances that change at every sample, over segments joined end to end.
   A segment starts where restart is 1 at its DC state, or where restart is 2 at the state already
   in driven_node and held_node. Returns 0, or 1 + the index of the first interval whose system has
   no two distinct decaying modes. */
long varying(long count, const double *r_driven, const double *c_driven, const double *c_coupling,
             const double *c_held, const double *r_held, const double *drive, const double *r_source,
             const double *r_term, const double *times, const unsigned char *restart, double *driven_node,
             double *held_node)
{
    State state = {drive[0], 0.0};
    Prepared prepared = {{NAN, NAN, NAN, NAN, NAN}, NAN, NAN, NAN};
    for (long k = 0; k < count; k++) {
        if (restart[k] == 1) {
            state.driven_node = drive[k];
            state.held_node = 0.0;
        } else if (restart[k] == 2) {
            state.driven_node = driven_node[k];
            state.held_node = held_node[k];
        } else {
            /* A segment's samples share their model, which is prepared again only where it changes */
            Model model = {r_driven[k - 1], c_driven[k - 1], c_coupling[k - 1], c_held[k - 1], r_held[k - 1]};
            if (model.r_driven != prepared.model.r_driven || model.c_driven != prepared.model.c_driven
                || model.c_coupling != prepared.model.c_coupling || model.c_held != prepared.model.c_held
                || model.r_held != prepared.model.r_held)
                prepared = prepare(&model);
            if (step(&prepared, r_source[k - 1], r_source[k], r_term[k - 1], r_term[k], drive[k - 1], drive[k],
                     times[k] - times[k - 1], &state))
                return k;
        }
        driven_node[k] = state.driven_node;
        held_node[k] = state.held_node;
    }
    return 0;
}

/* STEP 6 PASSES */

/* When an alignment's solve may stop: the first crossing of level and then stride samples more, or
   for the last crossing, once the waveform at X is past the noise peak (after), margin beyond level
   on the side it is heading for (direction) and moving that way, and then stride samples more. */
typedef struct {
    double level, direction, after, margin;
    int last;
    long stride;
} Stop;

/* The victim's own response and the aggressor's noise of one alignment, both drivers behind their
   resistances. models holds the victim model first, then the aggressor model. Writes the waveform
   at X and its crossing where stop is given, and the noise at both driving points where
   off_victim is given, which for the port models is read at the ports and for the models of X at
   their outputs. Returns 0 with the count of samples solved, or 1 + the sample where a system has
   no two distinct decaying modes. */
static long alignment(const Model *models, int near, long start, long length, const double *times,
                      const double *quiet_v, const double *current_v, const double *quiet_a,
                      const double *current_a, const double *r_v, const double *r_a, const Stop *stop,
                      double *wave, double *found, double *off_victim, double *off_aggressor, long *solved)
{
    const Model *own = &models[0], *noise = &models[1];
    Prepared own_prepared = prepare(own), noise_prepared = prepare(noise);
    long k = start, cut = -1;
    double own_drive = quiet_v[k] + r_v[k] * current_v[k], noise_drive = quiet_a[k] + r_a[k] * current_a[k];
    State mine = {own_drive, 0.0}, theirs = {noise_drive, 0.0};
    if (found)
        *found = NAN;
    for (long index = 0;; index++) {
        k = start + index;
        if (stop) {
            wave[k] = (near ? driven_port(own, own_drive, r_v[k], mine.driven_node) : mine.driven_node)
                      + (near ? held_port(noise, r_v[k], theirs.held_node) : theirs.held_node);
            if (index > 0) {
                double before = wave[k - 1] - stop->level, after = wave[k] - stop->level;
                if ((before < 0 && after >= 0) || (before > 0 && after <= 0)) {
                    if (stop->last || isnan(*found))
                        *found = times[k - 1] + before / (before - after) * (times[k] - times[k - 1]);
                    if (!stop->last && cut < 0)
                        cut = index + stop->stride + 1;
                }
                if (stop->last && cut < 0 && !isnan(*found) && times[k] >= stop->after
                    && after * stop->direction >= stop->margin && (after - before) * stop->direction > 0)
                    cut = index + stop->stride + 1;
            }
        }
        if (off_victim) {
            off_victim[k] = driven_port(own, own_drive, r_v[k], mine.driven_node)
                            + held_port(noise, r_v[k], theirs.held_node) - quiet_v[k];
            off_aggressor[k] = held_port(own, r_a[k], mine.held_node)
                               + driven_port(noise, noise_drive, r_a[k], theirs.driven_node) - quiet_a[k];
        }
        if (index + 1 == length || index + 1 == cut) {
            *solved = index + 1;
            return 0;
        }
        double own_next = quiet_v[k + 1] + r_v[k + 1] * current_v[k + 1];
        double noise_next = quiet_a[k + 1] + r_a[k + 1] * current_a[k + 1];
        double h = times[k + 1] - times[k];
        if (step(&own_prepared, r_v[k], r_v[k + 1], r_a[k], r_a[k + 1], own_drive, own_next, h, &mine)
            || step(&noise_prepared, r_a[k], r_a[k + 1], r_v[k], r_v[k + 1], noise_drive, noise_next, h, &theirs))
            return k + 1;
        own_drive = own_next;
        noise_drive = noise_next;
    }
}

/* Waveform at X of every live alignment until it may stop (see Stop), its crossing of level, how
   far it moved from previous over the samples solved, which take the new waveform, and the count
   of samples solved. At the near end X is the driving point, so the noise at both driving points
   is written there too. models holds four models an alignment: the victim and the aggressor model
   of X, then of the driving points. after holds the noise peak of each alignment. Returns 0, or
   1 + the sample where a system has no two distinct decaying modes, or -1 - the alignment without
   a crossing. */
long pass_waves(long count, const long *starts, const long *lengths, const unsigned char *live,
                const unsigned char *near, const double *models, const double *times, const double *quiet_v,
                const double *current_v, const double *quiet_a, const double *current_a, const double *r_v,
                const double *r_a, double level, int last, double direction, double margin, long stride,
                const double *after, double *wave, double *previous, double *found, double *moved,
                double *off_victim, double *off_aggressor, long *solved)
{
    for (long segment = 0; segment < count; segment++) {
        if (!live[segment])
            continue;
        long start = starts[segment];
        Stop stop = {level, direction, after[segment], margin, last, stride};
        long failed = alignment((const Model *)(models + 20 * segment), near[segment], start, lengths[segment],
                                times, quiet_v, current_v, quiet_a, current_a, r_v, r_a, &stop, wave,
                                &found[segment], near[segment] ? off_victim : 0, near[segment] ? off_aggressor : 0,
                                &solved[segment]);
        if (failed)
            return failed;
        if (isnan(found[segment]))
            return -1 - segment;
        double most = 0.0;
        for (long k = start; k < start + solved[segment]; k++) {
            double change = fabs(wave[k] - previous[k]);
            most = change > most ? change : most;
            previous[k] = wave[k];
        }
        moved[segment] = most;
    }
    return 0;
}

/* Noise at both driving points of every chosen alignment at the far end, over its samples solved,
   from the port models */
long pass_ports(long count, const long *starts, const long *solved, const unsigned char *chosen,
                const double *models, const double *times, const double *quiet_v, const double *current_v,
                const double *quiet_a, const double *current_a, const double *r_v, const double *r_a,
                double *off_victim, double *off_aggressor)
{
    for (long segment = 0; segment < count; segment++) {
        if (!chosen[segment])
            continue;
        long done;
        long failed = alignment((const Model *)(models + 20 * segment) + 2, 0, starts[segment], solved[segment],
                                times, quiet_v, current_v, quiet_a, current_a, r_v, r_a, 0, 0, 0, off_victim,
                                off_aggressor, &done);
        if (failed)
            return failed;
    }
    return 0;
}

/* Step 6 update of the chosen alignments over their samples solved: each resistance moves towards
   the secant resistance, interpolated between the update samples (every stride-th sample of an
   alignment from its first, held after the last), by the share weight on a log scale */
void pass_update(long count, const long *starts, const long *solved, const unsigned char *chosen,
                 const long *sample_starts, long stride, const double *times, const double *secant_v,
                 const double *secant_a, const double *weight, double *r_v, double *r_a)
{
    for (long segment = 0; segment < count; segment++) {
        if (!chosen[segment])
            continue;
        long start = starts[segment], length = solved[segment], samples = (length + stride - 1) / stride;
        const double *victim = secant_v + sample_starts[segment], *aggressor = secant_a + sample_starts[segment];
        double share = weight[segment];
        for (long index = 0; index < length; index++) {
            long below = index / stride, above = below + 1 < samples ? below + 1 : below;
            double fraction = 0.0;
            if (above > below)
                fraction = (times[start + index] - times[start + below * stride])
                           / (times[start + above * stride] - times[start + below * stride]);
            double new_v = victim[below] + fraction * (victim[above] - victim[below]);
            double new_a = aggressor[below] + fraction * (aggressor[above] - aggressor[below]);
            long k = start + index;
            if (share == 1.0) {
                r_v[k] = new_v;
                r_a[k] = new_a;
            } else {
                r_v[k] = pow(r_v[k], 1.0 - share) * pow(new_v, share);
                r_a[k] = pow(r_a[k], 1.0 - share) * pow(new_a, share);
            }
        }
    }
}

/* STAGE LAW AND STACKS */

/* Sized alpha-power law of one device, in the order of the fields of devices.Sized */
typedef struct {
    double phi, root, knee, bend, eta, threshold, gamma, swing, alpha, gain, saturation, lam, m;
} Law;

/* Current of a law and its derivatives by vgs, vds and vbs */
typedef struct {
    double current, by_gate, by_drain, by_bulk;
} Terms;

/* Rules of the Newton steps, those of driver.PullNetwork._solve */
typedef struct {
    long steps;
    double limit, tolerance, leak;
} Newton;

/* Devices and pull networks of one output stage. Each device has four terminals, drain, source, gate
   and bulk, each an index into the node volts of a sample: the rows given (the output first), then
   the fixed volts, then the inner nodes of each network in turn. shape holds three numbers a
   network: its device count, its inner node count and the node of its rail. */
typedef struct {
    long devices, networks, rows, fixed, nodes;
    const Law *laws;
    const double *polarity, *fingers;
    const long *terminals, *shape;
} Stack;

/* Most inner nodes of one network, where the cells of the library have up to three */
#define MOST_INNER 8

/* Refusals of a stack description */
enum {
    FIXED_NOT_FINITE = -1,
    TERMINAL_OUTSIDE = -2,
    DEVICE_COUNT = -3,
    INNER_COUNT = -4,
    TOO_MANY_INNER = -5,
    RAIL_NOT_FIXED = -6
};

/* The law of devices.Sized.current with its derivatives. The current is taken as vds times the
   current over vds, which stays finite at vds = 0, where the derivative by vds is that ratio. */
static Terms law_terms(const Law *law, double vgs, double vds, double vbs)
{
    /* Body term, continued on its tangent into forward bias */
    double reverse = -vbs, bent = reverse > law->knee ? reverse : law->knee;
    double body = sqrt(law->phi + bent) - law->root + (reverse - bent) / law->bend;
    double body_slope = reverse > law->knee ? 0.5 / sqrt(law->phi + reverse) : 1.0 / law->bend;
    double threshold = law->threshold - law->eta * vds + law->gamma * body;

    /* Overdrive through a softplus */
    double u = (vgs - threshold) / law->swing, fall = exp(-fabs(u));
    double overdrive = law->swing * ((u > 0.0 ? u : 0.0) + log1p(fall));
    double opening = (u > 0.0 ? 1.0 : fall) / (1.0 + fall);
    double logarithm = log(overdrive);

    /* Blend of the linear and saturated regions, with x the log of vds over vdsat */
    double x = log(vds) - log(law->saturation) - law->alpha / 2 * logarithm;
    double power = law->m * x, tail = exp(-fabs(power));
    double blend = (power > 0.0 ? power : 0.0) + log1p(tail);
    double linear = (power > 0.0 ? tail : 1.0) / (1.0 + tail);
    double modulation = 1.0 + law->lam * vds;

    /* Current over vds and the derivatives */
    double per_volt = law->gain / law->saturation * exp(law->alpha / 2 * logarithm - blend / law->m) * modulation;
    double current = per_volt * vds;
    double by_overdrive = law->alpha * (1.0 - linear / 2) * opening / overdrive;
    Terms found = {current, current * by_overdrive,
                   per_volt * linear + current * (law->lam / modulation + by_overdrive * law->eta),
                   current * by_overdrive * law->gamma * body_slope};
    return found;
}

/* Current of a device from drain to source, and its derivatives by the volts of its four terminals.
   A PMOS takes the law on mirrored volts, which leaves the signs of the derivatives as they are, and
   either type takes the terminal at the lower volts as its source, as driver._signed does. */
static double device_current(const Law *law, double polarity, const double *volts, double *slopes)
{
    double drain = polarity * volts[0], source = polarity * volts[1];
    double gate = polarity * volts[2], bulk = polarity * volts[3];
    if (drain >= source) {
        Terms terms = law_terms(law, gate - source, drain - source, bulk - source);
        slopes[0] = terms.by_drain;
        slopes[1] = -(terms.by_gate + terms.by_drain + terms.by_bulk);
        slopes[2] = terms.by_gate;
        slopes[3] = terms.by_bulk;
        return polarity * terms.current;
    }
    Terms terms = law_terms(law, gate - drain, source - drain, bulk - drain);
    slopes[0] = terms.by_gate + terms.by_drain + terms.by_bulk;
    slopes[1] = -terms.by_drain;
    slopes[2] = -terms.by_gate;
    slopes[3] = -terms.by_bulk;
    return -polarity * terms.current;
}

/* Solves matrix x = right by Gaussian elimination with partial pivoting; right becomes x */
static void eliminate(long size, double *matrix, double *right)
{
    for (long column = 0; column < size; column++) {
        long pivot = column;
        for (long row = column + 1; row < size; row++)
            if (fabs(matrix[row * size + column]) > fabs(matrix[pivot * size + column]))
                pivot = row;
        if (pivot != column) {
            for (long entry = 0; entry < size; entry++) {
                double held = matrix[column * size + entry];
                matrix[column * size + entry] = matrix[pivot * size + entry];
                matrix[pivot * size + entry] = held;
            }
            double held = right[column];
            right[column] = right[pivot];
            right[pivot] = held;
        }
        for (long row = column + 1; row < size; row++) {
            double factor = matrix[row * size + column] / matrix[column * size + column];
            for (long entry = column; entry < size; entry++)
                matrix[row * size + entry] -= factor * matrix[column * size + entry];
            right[row] -= factor * right[column];
        }
    }
    for (long row = size - 1; row >= 0; row--) {
        double sum = right[row];
        for (long entry = row + 1; entry < size; entry++)
            sum -= matrix[row * size + entry] * right[entry];
        right[row] = sum / matrix[row * size + row];
    }
}

/* Net current out of each inner node of a network through its devices, and its Jacobian by the
   inner node volts */
static void balance(const Stack *stack, long first, long last, long base, long inner, const double *volts,
                    double *out_of, double *jacobian)
{
    for (long row = 0; row < inner; row++) {
        out_of[row] = 0.0;
        for (long column = 0; column < inner; column++)
            jacobian[row * inner + column] = 0.0;
    }
    for (long index = first; index < last; index++) {
        const long *terminal = stack->terminals + 4 * index;
        double ends[4], slopes[4];
        for (int end = 0; end < 4; end++)
            ends[end] = volts[terminal[end]];
        double fingers = stack->fingers[index];
        double current = fingers * device_current(&stack->laws[index], stack->polarity[index], ends, slopes);

        /* The current leaves its drain node and enters its source node */
        for (int end = 0; end < 2; end++) {
            long row = terminal[end] - base;
            if (row < 0 || row >= inner)
                continue;
            double sign = end == 0 ? 1.0 : -1.0;
            out_of[row] += sign * current;
            for (int other = 0; other < 4; other++) {
                long column = terminal[other] - base;
                if (column >= 0 && column < inner)
                    jacobian[row * inner + column] += sign * fingers * slopes[other];
            }
        }
    }
}

/* Inner node volts of one network at one sample, written into volts from base on, by Newton steps
   with the rules of driver.PullNetwork._solve. A sample that does not settle within the steps, or
   whose step is not a number, leaves its inner nodes NaN. */
static void settle(const Stack *stack, long first, long last, long base, long inner, long rail, const Newton *newton,
                  double *volts)
{
    /* An output that is not a number starts the inner nodes at NaN, which leaves them unsolved */
    double low = volts[0] < volts[rail] ? volts[0] : volts[rail];
    double high = volts[0] < volts[rail] ? volts[rail] : volts[0];
    double damping[MOST_INNER], previous[MOST_INNER], step[MOST_INNER], jacobian[MOST_INNER * MOST_INNER];
    for (long node = 0; node < inner; node++) {
        volts[base + node] = (low + high) / 2;
        damping[node] = 1.0;
        previous[node] = 0.0;
    }
    for (long taken = 0; taken < newton->steps; taken++) {
        balance(stack, first, last, base, inner, volts, step, jacobian);

        /* Leak of a share of each node's own diagonal */
        for (long node = 0; node < inner; node++) {
            double *diagonal = &jacobian[node * inner + node];
            *diagonal -= newton->leak * fabs(*diagonal) + DBL_MIN;
            step[node] = -step[node];
        }
        eliminate(inner, jacobian, step);

        int done = 1;
        for (long node = 0; node < inner; node++) {
            if (!isfinite(step[node]))
                goto unsolved;
            double change = fmax(-newton->limit, fmin(newton->limit, step[node]));

            /* A node that turns back across its root takes half the step each time */
            if (change * previous[node] < 0)
                damping[node] /= 2;
            change *= damping[node];
            previous[node] = change;
            volts[base + node] = fmax(low, fmin(high, volts[base + node] + change));
            done = done && fabs(change) < newton->tolerance;
        }
        if (done)
            return;
    }

unsolved:
    for (long node = 0; node < inner; node++)
        volts[base + node] = NAN;
}

/* Refuses a stack whose networks, inner nodes and terminals disagree. Every channel terminal on an
   inner node must be one of its own network, and every inner node must be reached by one. */
static long refused(const Stack *stack)
{
    long devices = 0, inner = 0;
    for (long network = 0; network < stack->networks; network++) {
        const long *shape = stack->shape + 3 * network;
        if (shape[0] < 0 || shape[1] < 0)
            return DEVICE_COUNT;
        if (shape[1] > MOST_INNER)
            return TOO_MANY_INNER;
        if (shape[2] < stack->rows || shape[2] >= stack->rows + stack->fixed)
            return RAIL_NOT_FIXED;
        devices += shape[0];
        inner += shape[1];
    }
    if (devices != stack->devices)
        return DEVICE_COUNT;
    if (stack->rows + stack->fixed + inner != stack->nodes)
        return INNER_COUNT;
    for (long index = 0; index < 4 * stack->devices; index++)
        if (stack->terminals[index] < 0 || stack->terminals[index] >= stack->nodes)
            return TERMINAL_OUTSIDE;

    long first = 0, base = stack->rows + stack->fixed;
    for (long network = 0; network < stack->networks; network++) {
        const long *shape = stack->shape + 3 * network;
        for (long node = base; node < base + shape[1]; node++) {
            int reached = 0;
            for (long index = first; index < first + shape[0]; index++)
                reached |= stack->terminals[4 * index] == node || stack->terminals[4 * index + 1] == node;
            if (!reached)
                return INNER_COUNT;
        }
        for (long index = 4 * first; index < 4 * (first + shape[0]); index++) {
            long node = stack->terminals[index];
            if (node >= stack->rows + stack->fixed && (node < base || node >= base + shape[1]))
                return INNER_COUNT;
        }
        first += shape[0];
        base += shape[1];
    }
    return 0;
}

/* Current into the output of a stage at every sample, with the inner nodes of each pull network
   solved. volts holds a row of count samples for each of the rows nodes given, the output first and
   then the moving gates. laws holds a Law a device, polarity is 1 for an NMOS and -1 for a PMOS,
   and fingers counts the fingers taken as one device. into gets the current and inner the volts of
   each inner node, a row of count samples a node. Returns 0, 1 + the first sample whose moving gate
   volts are not finite, or a negative refusal of the description. */
long stage_currents(long count, long rows, const double *volts, long fixed, const double *fixed_volts, long devices,
                    const double *laws, const double *polarity, const double *fingers, const long *terminals,
                    long networks, const long *shape, long steps, double limit, double tolerance, double leak,
                    long nodes, double *into, double *inner)
{
    Stack stack = {devices, networks, rows, fixed, nodes, (const Law *)laws, polarity, fingers, terminals, shape};
    Newton newton = {steps, limit, tolerance, leak};
    long failed = refused(&stack);
    if (failed)
        return failed;
    for (long index = 0; index < fixed; index++)
        if (!isfinite(fixed_volts[index]))
            return FIXED_NOT_FINITE;

    double sample_volts[nodes];
    for (long index = 0; index < fixed; index++)
        sample_volts[rows + index] = fixed_volts[index];
    long inner_count = nodes - rows - fixed;
    for (long sample = 0; sample < count; sample++) {
        for (long row = 0; row < rows; row++) {
            sample_volts[row] = volts[row * count + sample];
            if (row > 0 && !isfinite(sample_volts[row]))
                return 1 + sample;
        }

        /* Inner nodes, network by network */
        long first = 0, base = rows + fixed;
        for (long network = 0; network < networks; network++) {
            const long *own = shape + 3 * network;
            if (own[1] > 0)
                settle(&stack, first, first + own[0], base, own[1], own[2], &newton, sample_volts);
            first += own[0];
            base += own[1];
        }
        for (long node = 0; node < inner_count; node++)
            inner[node * count + sample] = sample_volts[rows + fixed + node];

        /* Current into the output */
        double sum = 0.0;
        for (long index = 0; index < devices; index++) {
            const long *terminal = terminals + 4 * index;
            double ends[4], slopes[4];
            for (int end = 0; end < 4; end++)
                ends[end] = sample_volts[terminal[end]];
            double sign = (terminal[0] == 0) - (terminal[1] == 0);
            if (sign != 0.0)
                sum += sign * fingers[index] * device_current(&stack.laws[index], polarity[index], ends, slopes);
        }
        into[sample] = sum;
    }
    return 0;
}

/* The law and its derivatives by vgs, vds and vbs at count samples, a law a sample, as four numbers
   a sample in the order of Terms */
void sized_law(long count, const double *laws, const double *vgs, const double *vds, const double *vbs,
               double *terms)
{
    for (long sample = 0; sample < count; sample++) {
        Terms found = law_terms((const Law *)laws + sample, vgs[sample], vds[sample], vbs[sample]);
        terms[4 * sample] = found.current;
        terms[4 * sample + 1] = found.by_gate;
        terms[4 * sample + 2] = found.by_drain;
        terms[4 * sample + 3] = found.by_bulk;
    }
}

/* PWL SOURCES */

/* Terms of one mode z' = -rate z + drive + slope s over an interval h, with s the time elapsed in it:
   z goes to z * decay + drive * by_drive + slope * by_slope */
typedef struct {
    double h, decay, by_drive, by_slope;
} Interval;

static void interval(Interval *found, double rate, double h)
{
    double y = rate * h, rise = -expm1(-y);
    found->h = h;
    found->decay = 1.0 - rise;
    found->by_drive = rise / rate;
    found->by_slope = (y - rise) / (rate * rate);
}

/* Modes of C dv/dt + G v = B u + D du/dt driven by one source u that is linear between its points and
   flat outside them, from the DC state of its first value, at count times in ascending order. Mode m
   obeys z' = -rates[m] z + into[m] u + rate_into[m] du/dt, which is solved exactly from each point or
   time to the next. modes holds a row of count samples a mode, to which the response is added. */
void pwl_modes(long count, const double *times, long size, const double *rates, const double *into,
               const double *rate_into, long points, const double *breakpoints, const double *values, double *modes)
{
    for (long mode = 0; mode < size; mode++) {
        double rate = rates[mode], z = into[mode] * values[0] / rate;
        double now = times[0] < breakpoints[0] ? times[0] : breakpoints[0];
        long next = now < breakpoints[0] ? 0 : 1;

        /* The terms of the last interval, which the samples of an even axis mostly repeat */
        Interval last = {0.0, 1.0, 0.0, 0.0};

        /* The piece before point next: u = level + slope (t - from) */
        double from = now, level = values[0], slope = 0.0;
        if (next == 1 && points > 1)
            slope = (values[1] - values[0]) / (breakpoints[1] - breakpoints[0]);
        for (long sample = 0; sample < count; sample++) {
            for (;;) {
                int point = next < points && breakpoints[next] <= times[sample];
                double until = point ? breakpoints[next] : times[sample];
                if (until > now) {
                    if (until - now != last.h)
                        interval(&last, rate, until - now);
                    double at = level + slope * (now - from);
                    z = z * last.decay + (into[mode] * at + rate_into[mode] * slope) * last.by_drive
                        + into[mode] * slope * last.by_slope;
                }
                now = until;
                if (!point)
                    break;

                /* Onto the piece after the point */
                from = breakpoints[next];
                level = values[next];
                next++;
                slope = next < points ? (values[next] - values[next - 1]) / (breakpoints[next] - breakpoints[next - 1])
                                      : 0.0;
            }
            modes[mode * count + sample] += z;
        }
    }
}
