/* ---------------------------------------------------------------------------------------------------------------
 * yl_bringup_bench.c   bring-up code against the model, case by case
 * --------------------------------------------------------------------------------------------------------------- */
#include <errno.h>
#include <math.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

#include "apb_c.h"
#include "yl_bringup.h"
#include "yl_hal.h"
#include "yl_regs.h"

#define MAX_CASES 64
#define MAX_TEXT 512

typedef struct {
  char name[64];
  char params[256];
  char miss[64];
  int n, then_n;
  int expect_fail;   /* expect=cal_fail */
  int after_fail;    /* after=cal_fail */
  int defaults;      /* config=defaults */
  double table, kdco, theta0, jump, trk_lsb, drift;
  char where[300];   /* file:line */
} bcase_t;

typedef struct {
  int ok;
  char detail[MAX_TEXT];
} outcome_t;

static void need(outcome_t* o, int cond, const char* what) {
  if (cond) return;
  o->ok = 0;
  if (o->detail[0]) strncat(o->detail, "; ", sizeof o->detail - strlen(o->detail) - 1);
  strncat(o->detail, what, sizeof o->detail - strlen(o->detail) - 1);
}

static int parse_number(const char* s, double* v) {
  char* end = NULL;
  errno = 0;
  *v = strtod(s, &end);
  return end != s && *end == '\0' && errno == 0 && isfinite(*v);
}

static int parse_int(const char* s, int* v) {
  double d;
  if (!parse_number(s, &d) || d != floor(d) || fabs(d) > 1e6) return 0;
  *v = (int)d;
  return 1;
}

/* one case file; 0 on success */
static int read_cases(const char* path, bcase_t* cases, int* count) {
  char line[1024];
  int lineno = 0, found = 0;
  FILE* f = fopen(path, "r");
  if (!f) {
    fprintf(stderr, "yl_bringup: case file %s cannot be read\n", path);
    return 1;
  }
  while (fgets(line, sizeof line, f)) {
    char* hash;
    char* tok;
    bcase_t c;
    int seen_params = 0, seen_n = 0, seen_expect = 0;
    unsigned seen = 0;   /* one bit a key: a repeated key is an error */
    ++lineno;
    if (!strchr(line, '\n') && !feof(f)) {
      fprintf(stderr, "%s:%d: line too long\n", path, lineno);
      fclose(f);
      return 1;
    }
    hash = strchr(line, '#');
    if (hash) *hash = '\0';
    tok = strtok(line, " \t\r\n");
    if (!tok) continue;
    if (strcmp(tok, "case") != 0) {
      fprintf(stderr, "%s:%d: expected 'case NAME key=value ...', found '%s'\n", path, lineno, tok);
      fclose(f);
      return 1;
    }
    memset(&c, 0, sizeof c);
    c.table = 1.0;
    c.kdco = 1.0;
    c.theta0 = 0.5;
    snprintf(c.where, sizeof c.where, "%s:%d", path, lineno);
    tok = strtok(NULL, " \t\r\n");
    if (!tok || strchr(tok, '=') || strlen(tok) >= sizeof c.name) {
      fprintf(stderr, "%s:%d: a case needs a name (no '=', under 64 characters)\n", path, lineno);
      fclose(f);
      return 1;
    }
    strcpy(c.name, tok);
    while ((tok = strtok(NULL, " \t\r\n")) != NULL) {
      static const char* const keys[] = {"params", "n", "expect", "table", "kdco", "theta0", "jump", "then_n", "miss",
                                         "after", "config", "trk_lsb", "drift"};
      char* eq = strchr(tok, '=');
      const char* val;
      unsigned k;
      int good = 1;
      double d = 0;
      if (!eq || eq == tok || eq[1] == '\0') {
        fprintf(stderr, "%s:%d: '%s' is not key=value\n", path, lineno, tok);
        fclose(f);
        return 1;
      }
      *eq = '\0';
      val = eq + 1;
      for (k = 0; k < sizeof keys / sizeof keys[0]; ++k)
        if (strcmp(tok, keys[k]) == 0) break;
      if (k == sizeof keys / sizeof keys[0]) {
        fprintf(stderr, "%s:%d: unknown key '%s'\n", path, lineno, tok);
        fclose(f);
        return 1;
      }
      if (seen & (1u << k)) {
        fprintf(stderr, "%s:%d: key '%s' repeated\n", path, lineno, tok);
        fclose(f);
        return 1;
      }
      seen |= 1u << k;
      switch (k) {
        case 0:
          good = strlen(val) < sizeof c.params;
          if (good) strcpy(c.params, val);
          seen_params = 1;
          break;
        case 1: good = parse_int(val, &c.n); seen_n = 1; break;
        case 2:
          good = strcmp(val, "lock") == 0 || strcmp(val, "cal_fail") == 0;
          c.expect_fail = strcmp(val, "cal_fail") == 0;
          seen_expect = 1;
          break;
        case 3: good = parse_number(val, &c.table) && c.table > 0; break;
        case 4: good = parse_number(val, &c.kdco) && c.kdco > 0; break;
        case 5: good = parse_number(val, &c.theta0); break;
        case 6: good = parse_number(val, &d) && d > 0; c.jump = d; break;
        case 7: good = parse_int(val, &c.then_n); break;
        case 8:
          good = strlen(val) < sizeof c.miss;
          if (good) strcpy(c.miss, val);
          break;
        case 9:
          good = strcmp(val, "lock") == 0 || strcmp(val, "cal_fail") == 0;
          c.after_fail = strcmp(val, "cal_fail") == 0;
          break;
        case 10:
          good = strcmp(val, "part") == 0 || strcmp(val, "defaults") == 0;
          c.defaults = strcmp(val, "defaults") == 0;
          break;
        case 11: good = parse_number(val, &c.trk_lsb) && c.trk_lsb > 0; break;
        case 12: good = parse_number(val, &c.drift) && c.drift > 0; break;
      }
      if (!good) {
        fprintf(stderr, "%s:%d: bad value '%s' for '%s'\n", path, lineno, val, tok);
        fclose(f);
        return 1;
      }
    }
    if (!seen_params || !seen_n || !seen_expect) {
      fprintf(stderr, "%s:%d: case %s needs params, n and expect\n", path, lineno, c.name);
      fclose(f);
      return 1;
    }
    if ((c.expect_fail && (c.jump > 0 || c.then_n || c.drift > 0)) || ((seen & (1u << 9)) && !(c.jump > 0)) ||
        (c.after_fail && (c.then_n || c.drift > 0))) {
      fprintf(stderr, "%s:%d: case %s: jump, then_n and drift need expect=lock, after needs jump, and then_n and "
              "drift after=lock\n", path, lineno, c.name);
      fclose(f);
      return 1;
    }
    if (*count >= MAX_CASES) {
      fprintf(stderr, "%s:%d: more than %d cases\n", path, lineno, MAX_CASES);
      fclose(f);
      return 1;
    }
    cases[(*count)++] = c;
    ++found;
  }
  fclose(f);
  if (!found) {
    fprintf(stderr, "yl_bringup: case file %s holds no case\n", path);
    return 1;
  }
  return 0;
}

static void fmt_codes(char* buf, size_t len, uint32_t codes) {
  snprintf(buf, len, "range %lu band %lu trk %lu fine %lu", YL_GET(CODES, RANGE, codes), YL_GET(CODES, BAND, codes),
           YL_GET(CODES, TRK, codes), YL_GET(CODES, FINE, codes));
}

/* a locked loop at N: STATUS, DIVN, the DCO's frequency */
static void check_locked(outcome_t* o, const yl_report_t* rep, int n, const char* when) {
  char msg[160];
  const uint32_t st = yl_apb_read(YL_STATUS);
  const double f = yl_model_f_dco(), ft = n * yl_model_f_ref();
  snprintf(msg, sizeof msg, "%s: STATUS 0x%03lx is not locked, cal_done, no cal_fail, no lol, LOCKED", when,
           (unsigned long)st);
  need(o, (st & (YL_STATUS_LOCKED_MASK | YL_STATUS_CAL_DONE_MASK | YL_STATUS_CAL_FAIL_MASK | YL_STATUS_LOL_MASK)) ==
              (YL_STATUS_LOCKED_MASK | YL_STATUS_CAL_DONE_MASK) &&
              YL_GET(STATUS, STATE, st) == YL_STATE_LOCKED,
       msg);
  snprintf(msg, sizeof msg, "%s: DIVN reads %lu", when, YL_GET(DIVN, N, yl_apb_read(YL_DIVN)));
  need(o, YL_GET(DIVN, N, yl_apb_read(YL_DIVN)) == (unsigned long)n, msg);
  snprintf(msg, sizeof msg, "%s: the DCO at %.2f MHz, %+.2f %% from N f_ref", when, f * 1e-6, 100 * (f / ft - 1));
  need(o, fabs(f / ft - 1) <= 0.005, msg);
  (void)rep;
}

static outcome_t run_case(const char* root, const bcase_t* c, char* info, size_t info_len) {
  outcome_t o;
  yl_report_t rep;
  yl_config_t cfg;
  yl_err_t err;
  char path[600], msg[200], codes[80];
  const uint32_t lock_max = 1000u + YL_POLL_CYCLES + 2u;  /* 20 us, plus one poll */
  o.ok = 1;
  o.detail[0] = '\0';
  info[0] = '\0';
  snprintf(path, sizeof path, "%s/%s", root, c->params);
  if (yl_model_open(path, c->table, c->kdco, c->theta0, c->trk_lsb) != 0) return o;  /* see yl_model_error() */

  cfg = yl_default_config((unsigned)c->n);
  if (!c->defaults) {
    cfg.phoff = yl_model_phoff();
    cfg.trkstep = yl_model_trkstep();
  }
  err = yl_pll_configure(&cfg, &rep);
  snprintf(msg, sizeof msg, "configure: %s", yl_err_name(err));
  need(&o, err == YL_OK, msg);
  if (err != YL_OK) return o;
  err = yl_pll_calibrate(&rep);
  fmt_codes(codes, sizeof codes, rep.codes);

  if (c->expect_fail) {
    const uint32_t st = yl_apb_read(YL_STATUS);
    snprintf(msg, sizeof msg, "calibrate: %s, not the no-band failure", yl_err_name(err));
    need(&o, err == YL_E_CAL_FAIL, msg);
    need(&o, (st & YL_STATUS_CAL_FAIL_MASK) && !(st & YL_STATUS_LOCKED_MASK) &&
                 YL_GET(STATUS, STATE, st) == YL_STATE_FAIL,
         "STATUS is not cal_fail, unlocked, FAIL");
    snprintf(info, info_len, "reported: %s (after %.2f us, stopped at %s)", yl_err_name(err),
             rep.lock_cycles * 1e6 / yl_model_f_ref(), codes);
    return o;
  }

  snprintf(msg, sizeof msg, "calibrate: %s at %s", yl_err_name(err), codes);
  need(&o, err == YL_OK, msg);
  if (err != YL_OK) return o;
  snprintf(msg, sizeof msg, "lock read after %.2f us", rep.lock_cycles * 1e6 / yl_model_f_ref());
  need(&o, rep.lock_cycles <= lock_max, msg);
  check_locked(&o, &rep, c->n, "after calibration");
  snprintf(info, info_len, "N %d: lock %.2f us, %s, G %.3f", c->n, rep.lock_cycles * 1e6 / yl_model_f_ref(), codes,
           YL_GET(GMEAS, G, rep.gmeas) / 256.0);

  if (c->jump > 0) {
    const size_t used = strlen(info);
    err = yl_pll_watch(&rep, 100);
    need(&o, err == YL_OK && rep.lol_events == 0, "lol before the jump");
    yl_model_jump(c->jump);
    err = yl_pll_watch(&rep, 3000);
    snprintf(msg, sizeof msg, "after the jump: %s, %u lol, %u relocks, %u restarts", yl_err_name(err),
             rep.lol_events, rep.relocks, rep.restarts);
    if (c->after_fail) {  /* out of reach */
      const uint32_t st = yl_apb_read(YL_STATUS);
      need(&o, err == YL_E_CAL_FAIL && rep.lol_events == 1 && rep.relocks == 0 && rep.restarts == 1, msg);
      need(&o, (st & YL_STATUS_CAL_FAIL_MASK) && !(st & YL_STATUS_LOCKED_MASK) &&
                   YL_GET(STATUS, STATE, st) == YL_STATE_FAIL,
           "STATUS is not cal_fail, unlocked, FAIL");
      /* a real second search, not an instant FAIL: BIAS alone is 50 cycles */
      snprintf(msg, sizeof msg, "the restart's calibration ended after %.2f us",
               rep.lock_cycles * 1e6 / yl_model_f_ref());
      need(&o, rep.lock_cycles > 50u, msg);
      fmt_codes(codes, sizeof codes, rep.codes);
      snprintf(info + used, info_len - used,
               "; table x%.2f: %u lol cleared, %u restart, reported after %.2f us: %s (stopped at %s)", c->jump,
               rep.lol_events, rep.restarts, rep.lock_cycles * 1e6 / yl_model_f_ref(), yl_err_name(err), codes);
      need(&o, rep.bus_errors == 0, "a write was refused");
      return o;
    }
    need(&o, err == YL_OK && rep.lol_events == 1 && rep.relocks == 1 && rep.restarts == 0, msg);
    fmt_codes(codes, sizeof codes, rep.codes);
    snprintf(info + used, info_len - used, "; table x%.2f: %u lol cleared, relock %.2f us at %s", c->jump,
             rep.lol_events, rep.lock_cycles * 1e6 / yl_model_f_ref(), codes);
    check_locked(&o, &rep, c->n, "after the relock");
  }

  if (c->then_n) {
    const size_t used = strlen(info);
    cfg.n = (unsigned)c->then_n;
    err = yl_pll_configure(&cfg, &rep);
    if (err == YL_OK) err = yl_pll_calibrate(&rep);
    fmt_codes(codes, sizeof codes, rep.codes);
    snprintf(msg, sizeof msg, "N %d again: %s", c->then_n, yl_err_name(err));
    need(&o, err == YL_OK, msg);
    if (err != YL_OK) return o;
    snprintf(msg, sizeof msg, "N %d: lock read after %.2f us", c->then_n, rep.lock_cycles * 1e6 / yl_model_f_ref());
    need(&o, rep.lock_cycles <= lock_max, msg);
    snprintf(info + used, info_len - used, "; N %d: lock %.2f us, %s", c->then_n,
             rep.lock_cycles * 1e6 / yl_model_f_ref(), codes);
    check_locked(&o, &rep, c->then_n, "after N again");
  }

  if (c->drift > 0) {  /* drift over 3000 cycles */
    const size_t used = strlen(info);
    const unsigned lol0 = rep.lol_events;
    const unsigned long t0 = YL_GET(CODES, TRK, yl_apb_read(YL_CODES));
    const double step = pow(c->drift, 8.0 / 3000.0);
    unsigned long t1;
    int k;
    for (k = 0; k < 375; ++k) {
      yl_model_jump(step);
      err = yl_pll_watch(&rep, 8);
      if (err != YL_OK) break;
    }
    t1 = YL_GET(CODES, TRK, yl_apb_read(YL_CODES));
    snprintf(msg, sizeof msg, "while drifting: %s, %u lol", yl_err_name(err), rep.lol_events - lol0);
    need(&o, err == YL_OK && rep.lol_events == lol0, msg);
    snprintf(msg, sizeof msg, "the tracking code went %lu -> %lu, not toward the drift", t0, t1);
    need(&o, c->drift < 1 ? t1 > t0 : t1 < t0, msg);
    snprintf(info + used, info_len - used, "; TRKSTEP %.1f, plant step %.1f LSB, table x%.2f over 3000 cycles: "
             "tracking code %lu -> %lu, %u lol", YL_GET(TRKSTEP, TRKSTEP, yl_apb_read(YL_TRKSTEP)) / 256.0,
             yl_model_trkstep() / 256.0, c->drift, t0, t1, rep.lol_events - lol0);
    check_locked(&o, &rep, c->n, "after the drift");
  }

  {  /* 200 cycles held */
    const unsigned lol0 = rep.lol_events;
    err = yl_pll_watch(&rep, 200);
    need(&o, err == YL_OK && rep.lol_events == lol0, "lol while held");
  }
  need(&o, rep.bus_errors == 0, "a write was refused");
  return o;
}

int main(int argc, char** argv) {
  static bcase_t cases[MAX_CASES];
  const char* root = NULL;
  int count = 0, i, failures = 0, misses = 0;
  for (i = 1; i < argc; ++i) {
    if (strcmp(argv[i], "--root") == 0 && i + 1 < argc) {
      root = argv[++i];
    } else if (read_cases(argv[i], cases, &count) != 0) {
      return 1;
    }
  }
  if (!root || count == 0) {
    fprintf(stderr, "usage: yl_bringup --root DIR CASEFILE...\n");
    return 1;
  }
  for (i = 0; i < count; ++i) {
    char info[MAX_TEXT];
    const char* err;
    const outcome_t o = run_case(root, &cases[i], info, sizeof info);
    err = yl_model_error();
    if (err) {
      fprintf(stderr, "yl_bringup: case %s (%s) could not run: %s\n", cases[i].name, cases[i].where, err);
      return 1;
    }
    yl_model_close();
    if (!o.ok) {
      if (cases[i].miss[0]) ++misses; else ++failures;
    }
    printf("bringup case %-12s %s  %s%s%s", cases[i].name, o.ok ? "ok  " : (cases[i].miss[0] ? "MISS" : "FAIL"),
           info, o.ok ? "" : "  -- ", o.detail);
    if (cases[i].miss[0]) printf("  (listed miss: %s)", cases[i].miss);
    printf("\n");
  }
  printf("cases = %d\n", count);
  printf("failures = %d\n", failures);
  printf("listed_misses = %d\n", misses);
  return 0;
}
