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
