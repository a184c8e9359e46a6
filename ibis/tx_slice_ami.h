/* Tables of the transmitter slice's AMI model, one set a corner; ibis/tx_slice_tables.c (generated) holds them. */
#ifndef TX_SLICE_AMI_H
#define TX_SLICE_AMI_H

#define TX_TAPS 4
#define TX_CODES_MAX 64

struct tx_corner {
    const char *name;                  /* the Corner parameter's value: tt, slow, fast */
    double dac[TX_TAPS][TX_CODES_MAX]; /* A a code, from the corner's DAC deck */
    int codes[TX_TAPS];                /* the logic's trained codes on the long channel */
    double t0;                         /* s, first step sample from the UI's start at the mux gates */
    int n_step;
    const double *step[TX_TAPS];       /* V at the pad per A of signed current, every tx_step_dt; held after */
};

extern const char *const tx_tap_names[TX_TAPS];
extern const int tx_code_max[TX_TAPS];
extern const int tx_cap_weight[TX_TAPS];   /* the logic's cap counts 50 uA units: 1 pre, 2 main, 2 post1, 1 post2 */
extern const int tx_sign[TX_TAPS];         /* -1 on the cross-wired side taps */
extern const int tx_cursor[TX_TAPS];       /* tap carries b[n + cursor] */
extern const int tx_code_cap;
extern const double tx_bit_time;           /* s */
extern const double tx_step_dt;            /* s */
extern const int tx_latency_ui;            /* the response runs this many UI late, so the pre tap is causal */
extern const struct tx_corner tx_corners[];
extern const int tx_corner_count;

#endif
