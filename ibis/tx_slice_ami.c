/* IBIS-AMI executable of the transmitter slice: AMI_Init convolves the channel's impulse response with the
 * four-tap FIR built from the corner's DAC table and each tap's step response at the pad. No AMI_GetWave. */
#include <ctype.h>
#include <math.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

#include "tx_slice_ami.h"

#define MSG_LEN 512

struct tx_memory {
    char msg[MSG_LEN];
    char params_out[64];
};

struct settings {
    const struct tx_corner *corner;
    int codes[TX_TAPS];
    int given[TX_TAPS];
};

/* ---- the parameter string: (root (name value) ... ), branches allowed ---------------------------------- */

struct cursor {
    const char *p;
    char *err;
};

static void skip_space(struct cursor *c)
{
    while (*c->p && isspace((unsigned char)*c->p))
        c->p++;
}

/* a bare token or a quoted string, copied into out without quotes; 0 if none */
static int read_atom(struct cursor *c, char *out, size_t n)
{
    size_t k = 0;
    if (*c->p == '"') {
        c->p++;
        while (*c->p && *c->p != '"') {
            if (k + 1 < n)
                out[k++] = *c->p;
            c->p++;
        }
        if (*c->p != '"')
            return 0;
        c->p++;
    } else {
        while (*c->p && !isspace((unsigned char)*c->p) && *c->p != '(' && *c->p != ')') {
            if (k + 1 < n)
                out[k++] = *c->p;
            c->p++;
        }
    }
    out[k] = '\0';
    return k > 0;
}

static int set_param(struct settings *s, const char *name, const char *value, char *err)
{
    for (int t = 0; t < TX_TAPS; t++) {
        if (strcmp(name, tx_tap_names[t]) != 0)
            continue;
        char *end;
        long code = strtol(value, &end, 10);
        if (*value == '\0' || *end != '\0') {
            snprintf(err, MSG_LEN, "%s: '%s' is not an integer code", name, value);
            return 0;
        }
        if (code < 0 || code > tx_code_max[t]) {
            snprintf(err, MSG_LEN, "%s code %ld is out of range 0-%d", name, code, tx_code_max[t]);
            return 0;
        }
        s->codes[t] = (int)code;
        s->given[t] = 1;
        return 1;
    }
    if (strcmp(name, "tx_corner") == 0) {
        for (int k = 0; k < tx_corner_count; k++) {
            if (strcmp(value, tx_corners[k].name) == 0) {
                s->corner = &tx_corners[k];
                return 1;
            }
        }
        snprintf(err, MSG_LEN, "tx_corner '%s' is not one of the model's corners", value);
        return 0;
    }
    snprintf(err, MSG_LEN, "unknown parameter '%s'", name);
    return 0;
}

/* one node: '(' name then either one value (a leaf) or child nodes, then ')' */
static int parse_node(struct cursor *c, struct settings *s, int depth)
{
    char name[64], value[64];
    skip_space(c);
    if (*c->p != '(' || depth > 8) {
        snprintf(c->err, MSG_LEN, "unparsed parameter string near '%.20s'", c->p);
        return 0;
    }
    c->p++;
    skip_space(c);
    if (!read_atom(c, name, sizeof name)) {
        snprintf(c->err, MSG_LEN, "a parameter without a name near '%.20s'", c->p);
        return 0;
    }
    int values = 0, children = 0;
    for (;;) {
        skip_space(c);
        if (*c->p == ')') {
            c->p++;
            break;
        }
        if (*c->p == '\0') {
            snprintf(c->err, MSG_LEN, "parameter '%s' is not closed", name);
            return 0;
        }
        if (*c->p == '(') {
            if (!parse_node(c, s, depth + 1))
                return 0;
            children++;
            continue;
        }
        if (!read_atom(c, value, sizeof value)) {
            snprintf(c->err, MSG_LEN, "unparsed value of '%s'", name);
            return 0;
        }
        values++;
    }
    if (values > 1 || (values && children)) {
        snprintf(c->err, MSG_LEN, "parameter '%s' holds more than one value", name);
        return 0;
    }
    if (values == 1) {
        if (depth == 0) {
            snprintf(c->err, MSG_LEN, "the root '%s' holds a value", name);
            return 0;
        }
        return set_param(s, name, value, c->err);
    }
    return 1;
}

static int parse_params(const char *text, struct settings *s, char *err)
{
    struct cursor c = {text ? text : "", err};
    skip_space(&c);
    if (*c.p == '\0')
        return 1;                        /* no parameters: the defaults */
    if (!parse_node(&c, s, 0))
        return 0;
    skip_space(&c);
    if (*c.p != '\0') {
        snprintf(err, MSG_LEN, "text after the parameter tree: '%.20s'", c.p);
        return 0;
    }
    return 1;
}

/* ---- the FIR ------------------------------------------------------------------------------------------- */

/* a tap's step response at time x from the UI's start: 0 before the table, held after it */
static double step_at(const struct tx_corner *k, int tap, double x)
{
    double u = (x - k->t0) / tx_step_dt;
    if (u <= 0)
        return u < 0 ? 0.0 : k->step[tap][0];
    int i = (int)u;
    if (i >= k->n_step - 1)
        return k->step[tap][k->n_step - 1];
    double f = u - i;
    return k->step[tap][i] * (1 - f) + k->step[tap][i + 1] * f;
}

/* the pad's response to a unit step of the stimulus (+-0.5 V): twice that to one symbol b = +1 */
static double tx_step(const struct settings *s, const double *current, double t)
{
    double v = 0;
    for (int tap = 0; tap < TX_TAPS; tap++)
        v += tx_sign[tap] * current[tap] *
             step_at(s->corner, tap, t - tx_latency_ui * tx_bit_time + tx_cursor[tap] * tx_bit_time);
    return 2 * v;
}

static struct tx_memory *new_memory(void **handle)
{
    struct tx_memory *m = calloc(1, sizeof *m);
    if (m && handle)
        *handle = m;
    return m;
}

static long fail(struct tx_memory *m, char **msg, double *row, long n, const char *why)
{
    snprintf(m->msg, MSG_LEN, "tx_slice error: %s", why);
    if (msg)
        *msg = m->msg;
    if (row)                             /* no silent pass-through of the channel */
        for (long i = 0; i < n; i++)
            row[i] = 0;
    return 0;
}

long AMI_Init(double *impulse_matrix, long row_size, long aggressors, double sample_interval, double bit_time,
              char *AMI_parameters_in, char **AMI_parameters_out, void **AMI_memory_handle, char **msg)
{
    struct tx_memory *m = new_memory(AMI_memory_handle);
    char err[MSG_LEN] = "";
    if (!m)
        return 0;
    snprintf(m->params_out, sizeof m->params_out, "(tx_slice)");
    if (AMI_parameters_out)
        *AMI_parameters_out = m->params_out;
    long n = row_size > 0 && impulse_matrix ? row_size : 0;
    if (!impulse_matrix || row_size < 1 || aggressors < 0)
        return fail(m, msg, impulse_matrix, n, "no impulse matrix");
    if (!(fabs(bit_time - tx_bit_time) <= 1e-6 * tx_bit_time)) {
        snprintf(err, MSG_LEN, "bit_time %.6g s: the model holds 20 Gb/s (%.6g s) only", bit_time, tx_bit_time);
        return fail(m, msg, impulse_matrix, n, err);
    }
    if (!(sample_interval > 0 && sample_interval <= tx_bit_time / 8)) {
        snprintf(err, MSG_LEN, "sample_interval %.6g s: at least 8 samples a UI are needed", sample_interval);
        return fail(m, msg, impulse_matrix, n, err);
    }
    struct settings s = {&tx_corners[0], {0}, {0}};
    if (!parse_params(AMI_parameters_in, &s, err))
        return fail(m, msg, impulse_matrix, n, err);
    int sum = 0;
    double current[TX_TAPS];
    for (int tap = 0; tap < TX_TAPS; tap++) {
        if (!s.given[tap])
            s.codes[tap] = s.corner->codes[tap];
        sum += tx_cap_weight[tap] * s.codes[tap];
        current[tap] = s.corner->dac[tap][s.codes[tap]];
    }
    if (sum > tx_code_cap) {
        snprintf(err, MSG_LEN, "codes pre %d main %d post1 %d post2 %d sum to %d (2 main + 2 post1 + pre + post2), "
                 "over the logic's cap %d", s.codes[0], s.codes[1], s.codes[2], s.codes[3], sum, tx_code_cap);
        return fail(m, msg, impulse_matrix, n, err);
    }
    /* the stimulus's impulse through the taps, one sample's step change: its running sum over a UI is the
     * pad's pulse at each sample */
    double span = tx_latency_ui * tx_bit_time + s.corner->t0 + (s.corner->n_step + 1) * tx_step_dt + tx_bit_time;
    long k_max = (long)ceil(span / sample_interval) + 1;
    if (k_max > row_size)
        k_max = row_size;
    double *fir = malloc(k_max * sizeof *fir);
    double *channel = malloc(row_size * sizeof *channel);
    if (!fir || !channel) {
        free(fir);
        free(channel);
        return fail(m, msg, impulse_matrix, n, "out of memory");
    }
    double before = 0;
    for (long k = 0; k < k_max; k++) {
        double now = tx_step(&s, current, k * sample_interval);
        fir[k] = now - before;
        before = now;
    }
    memcpy(channel, impulse_matrix, row_size * sizeof *channel);
    for (long i = 0; i < row_size; i++) {   /* the victim row; aggressor rows are left as given */
        double acc = 0;
        long top = i < k_max - 1 ? i : k_max - 1;
        for (long k = 0; k <= top; k++)
            acc += fir[k] * channel[i - k];
        impulse_matrix[i] = acc;
    }
    free(fir);
    free(channel);
    snprintf(m->msg, MSG_LEN, "tx_slice: corner %s, codes pre %d main %d post1 %d post2 %d (sum %d of cap %d), "
             "response %d UI late", s.corner->name, s.codes[0], s.codes[1], s.codes[2], s.codes[3], sum,
             tx_code_cap, tx_latency_ui);
    if (msg)
        *msg = m->msg;
    return 1;
}

long AMI_Close(void *AMI_memory)
{
    free(AMI_memory);
    return 1;
}
