// Calibration logic testbench

#include "Vgeosyn_cal.h"
#include "verilated.h"

#include <algorithm>
#include <array>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <memory>
#include <string>
#include <vector>

namespace {

using Time = uint64_t;  // femtoseconds

constexpr Time REF_PERIOD = 51440000;
constexpr Time HALF_REF = REF_PERIOD / 2;
constexpr Time WINDOW = 3 * REF_PERIOD;
constexpr Time REF_PHASE = 7000000;
constexpr Time NEVER = UINT64_MAX;

constexpr int FIRST_CODE = 4;
constexpr int TARGET_SUM = 48;
constexpr int RUNNING_SUM = 24;
constexpr int COUNTER_TOP = 63;
constexpr int MIN_SUM = 13;
constexpr int NEVER_STARTS = 1000;
constexpr int DEAD_RUN_COUNTS = 20;
constexpr int MOST_COUNTS = 200;
constexpr int REF_LOST_CLK_RISES = 35;
constexpr int REF_FOUND_CLK_RISES = 3;
constexpr int FAIL_COUNTS = 8;
constexpr int BAND_REACH = 4;

// Reference model of the search

struct Count {
  int code;
  int sum;
};

struct Search {
  std::vector<Count> counts;
  bool closes;
  int code;
  int repeats;
  int kept_sum;
  std::array<int, 8> sums;
};

// A count reads the share of its window in which the ring runs, so a stopped
// ring reads 0, and every count below 24
// is repeated with the same code, so a search whose ring never runs at the
// code it needs never closes. Each counter stops at 63 and a window's edges
// split between them within one, so a sum above 126 reads 126.
Search expected_search(const std::array<int, 8>& sums, const std::function<double(int)>& running_share,
                       int most_counts) {
  Search search{{}, false, 0, 0, 0, sums};

  // The first running count after a stopped one is repeated too, because a
  // ring that starts inside its window leaves a partial count.
  bool after_stop = false;
  auto measure = [&](int code) {
    for (;;) {
      const int index = static_cast<int>(search.counts.size());
      if (index == most_counts) return -1;
      const int full = std::min(sums[code], 2 * COUNTER_TOP);
      const int sum = static_cast<int>(running_share(index) * full);
      search.counts.push_back({code, sum});
      const bool taken = sum >= RUNNING_SUM && !after_stop;
      after_stop = sum < RUNNING_SUM;
      if (taken) return sum;
      ++search.repeats;
    }
  };

  // Decide bits 2 and 1 from the top
  int kept = 0;
  for (int bit = 2; bit >= 1; --bit) {
    const int trial = kept | (1 << bit);
    const int sum = measure(trial);
    if (sum < 0) return search;
    if (sum >= TARGET_SUM) kept = trial;
  }

  // Try the third code and its neighbour
  const int third = kept | 1;
  const int third_sum = measure(third);
  if (third_sum < 0) return search;
  const int fourth = third_sum >= TARGET_SUM ? std::min(third + 1, 7) : third - 1;
  const int fourth_sum = measure(fourth);
  if (fourth_sum < 0) return search;

  // Choose between them
  const bool fourth_is_higher = fourth > third;
  const int higher = fourth_is_higher ? fourth : third;
  const int lower = fourth_is_higher ? third : fourth;
  const int higher_sum = fourth_is_higher ? fourth_sum : third_sum;
  const int lower_sum = fourth_is_higher ? third_sum : fourth_sum;
  bool keep_higher = true;
  if (higher_sum >= TARGET_SUM && lower_sum >= TARGET_SUM) {
    keep_higher = true;
  } else if (higher_sum < TARGET_SUM && lower_sum < TARGET_SUM) {
    keep_higher = false;
  } else {
    const int higher_distance = std::abs(higher_sum - TARGET_SUM);
    const int lower_distance = std::abs(lower_sum - TARGET_SUM);
    keep_higher = lower_distance >= higher_distance;
  }
  search.code = keep_higher ? higher : lower;
  search.kept_sum = keep_higher ? higher_sum : lower_sum;
  search.closes = true;
  return search;
}

// Ring that follows trim
//
// The edges of a code are placed at anchor + floor(n * 3T / sum), so every
// half-open interval of 3 T after the anchor holds exactly sum edges of both
// polarities together, whatever its phase. The clock is thus commensurate
// with ref, and the model takes the sum of each code as given, with no edge
// counting, which lets a case put a sum exactly on 47, 48 or 49. The anchor
// moves to the first edge after a change of code. With a sum of at least 13
// that edge comes before the window opens half a ref period later, and the
// second edge of each polarity after the close comes before the read. A case
// can move the ring to a second band at a set time, which is placed where no
// window is open.
class Ring {
 public:
  explicit Ring(const std::array<int, 8>& sums) : sums_(sums) {}

  void change_band(Time time, const std::array<int, 8>& sums) {
    change_at_ = time;
    later_sums_ = sums;
  }

  void start(Time time, int code) {
    if (time >= change_at_) sums_ = later_sums_;
    running_ = true;
    sum_ = sums_[code];
    anchor_ = time;
    index_ = 0;
    next_ = time;
  }

  void stop() { running_ = false; }

  Time next() const { return running_ ? next_ : NEVER; }
  bool level() const { return level_; }

  // Toggle, then place the next edge for the present code
  void step(int code) {
    level_ = !level_;
    if (next_ >= change_at_) sums_ = later_sums_;
    if (sums_[code] != sum_) {
      sum_ = sums_[code];
      anchor_ = next_;
      index_ = 0;
    }
    ++index_;
    next_ = anchor_ + index_ * WINDOW / static_cast<Time>(sum_);
  }

 private:
  std::array<int, 8> sums_;
  std::array<int, 8> later_sums_{};
  Time change_at_ = NEVER;
  bool running_ = false;
  bool level_ = false;
  int sum_ = 0;
  Time anchor_ = 0;
  Time index_ = 0;
  Time next_ = NEVER;
};

// Cases

enum Disturbance { UNDISTURBED, RESET, RING_STOP, REF_LOSS };

struct Case {
  std::string name;
  std::array<int, 8> sums;
  int stopped_counts = 0;  // counts of the last run before the ring runs
  Disturbance disturbance = UNDISTURBED;
  double at = 0;      // second reset or ref stop, in T after the first release edge
  double length = 0;  // in T
  int stop_count = -1;   // count of the run before which the ring stops, or for RING_STOP the count after closure
  int stop_counts = 0;   // counts that the ring stays stopped inside the run
  Time start_inside = 0;  // delay of a late ring's start past the count's set-up, into its window
  bool band_changes = false;  // the ring takes later_sums at a second reset or a stop after closure
  std::array<int, 8> later_sums{};
};

struct Event {
  Time time;
  int signal;
  int value;
};

// A run from one release of the sequence to its end or interruption
struct Run {
  Time release;
  Time edge;
  Time end;
  Search search;
  bool after_rst_n;
  int entry_code;
  Time judged_until = 0;  // counts judged before this time, or before end when 0
};

// Outputs held at their reset values from reset_at up to the next release,
// and no change from quiet_from up to reset_at. Only rst_n resets trim, which
// otherwise holds its code until the next run's first count.
struct Interruption {
  Time quiet_from;
  Time reset_at;
  Time release;
  int trim;
  std::string cause;
};

// cal_fail is cleared by rst_n alone, so it is judged over the whole case
// and left out of the checks of each run and interruption.
enum Signal { TRIM, PARK, EN, DIV_RUN, FAST, FAST_OUT, CAL_DONE, CAL_FAIL, WINDOW_SIGNAL, SIGNALS };
const char* const SIGNAL_NAMES[SIGNALS] = {"trim",     "park",     "en",       "div_run", "fast",
                                           "fast_out", "cal_done", "cal_fail", "window"};
const std::array<int, SIGNALS> RESET_VALUES = {FIRST_CODE, 1, 0, 0, 0, 0, 0, 0, 0};

std::string code_text(int code) {
  std::string text;
  for (int bit = 2; bit >= 0; --bit) text += (code >> bit & 1) ? '1' : '0';
  return text;
}

double in_periods(Time time) { return static_cast<double>(time) / REF_PERIOD; }

// Second ref rise after a release, taken through the two flops
Time release_edge(Time release) {
  const Time index = (release - REF_PHASE) / REF_PERIOD + 1;
  return REF_PHASE + (index + 1) * REF_PERIOD;
}

// Times of count k of a run: its code is set at the ref rise, its window opens
// half a period later, and it is read 4 T after the opening. A ring starts or
// stops a quarter period before the code is set.
Time count_start(Time edge, int count) { return edge + 3 * REF_PERIOD + static_cast<Time>(count) * 5 * REF_PERIOD; }
Time count_read(Time edge, int count) { return count_start(edge, count) + HALF_REF + 4 * REF_PERIOD; }
Time ring_change(Time edge, int count) { return count_start(edge, count) - REF_PERIOD / 4; }

// Code that a run drives at a time
int code_at(const Run& run, Time time) {
  const int counts = static_cast<int>(run.search.counts.size());
  if (run.search.closes && time >= count_start(run.edge, counts)) return run.search.code;
  int code = run.entry_code;
  for (int k = 0; k < counts && count_start(run.edge, k) <= time; ++k) code = run.search.counts[k].code;
  return code;
}

class Bench {
 public:
  explicit Bench(const Case& test) : test_(test), ring_(test.sums) {}

  int run(int index);

 private:
  bool ring_runs(Time time) const;
  Search search_from(Time edge, const std::array<int, 8>& sums, int most_counts) const;
  Time end_of(Time edge, const Search& search) const;
  void simulate(const std::vector<std::pair<Time, int>>& resets, Time ref_stop, Time ref_return, Time end);
  void read_outputs(std::array<int, SIGNALS>& values) const;
  void settle(Time time);
  void fail(const std::string& message);
  void check_run(const Run& run, bool last);
  void check_interruption(const Interruption& interruption);
  void check_fail(const std::vector<Run>& runs, const std::vector<std::pair<Time, int>>& resets, Time origin,
                  Time end);

  const Case& test_;
  Ring ring_;
  std::vector<std::pair<Time, Time>> ring_on_;
  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Vgeosyn_cal> dut_;
  std::array<int, SIGNALS> values_{};
  std::vector<Event> events_;
  std::vector<Time> clk_rises_;
  std::vector<Time> clk_falls_;
  std::vector<Time> ref_rises_;
  bool reset_held_ = true;
  int reset_faults_ = 0;
  int failures_ = 0;
};

bool Bench::ring_runs(Time time) const {
  for (const auto& [on, off] : ring_on_)
    if (time >= on && time < off) return true;
  return false;
}

// Model the search of a run, each count reading the share of its window with the ring running
Search Bench::search_from(Time edge, const std::array<int, 8>& sums, int most_counts) const {
  auto share = [&](int count) {
    const Time open = count_start(edge, count) + HALF_REF;
    const Time close = open + 3 * REF_PERIOD;
    Time running = 0;
    for (const auto& [on, off] : ring_on_) {
      const Time from = std::max(on, open);
      const Time to = std::min(off, close);
      if (to > from) running += to - from;
    }
    return static_cast<double>(running) / static_cast<double>(close - open);
  };
  return expected_search(sums, share, most_counts);
}

// End a run 36 T after closure, or after 20 counts when it never closes
Time Bench::end_of(Time edge, const Search& search) const {
  if (!search.closes) return count_start(edge, DEAD_RUN_COUNTS);
  return count_start(edge, static_cast<int>(search.counts.size())) + 36 * REF_PERIOD;
}

void Bench::read_outputs(std::array<int, SIGNALS>& values) const {
  values[TRIM] = dut_->trim;
  values[PARK] = dut_->park;
  values[EN] = dut_->en;
  values[DIV_RUN] = dut_->div_run;
  values[FAST] = dut_->fast;
  values[FAST_OUT] = dut_->fast_out;
  values[CAL_DONE] = dut_->cal_done;
  values[CAL_FAIL] = dut_->cal_fail;
  values[WINDOW_SIGNAL] = dut_->window;
}

// Evaluate and log every output change
void Bench::settle(Time time) {
  dut_->eval();
  std::array<int, SIGNALS> now{};
  read_outputs(now);
  for (int signal = 0; signal < SIGNALS; ++signal)
    if (now[signal] != values_[signal]) events_.push_back({time, signal, now[signal]});
  values_ = now;
  if (reset_held_ && values_ != RESET_VALUES) ++reset_faults_;
}

void Bench::fail(const std::string& message) {
  ++failures_;
  std::printf("  fail: %s\n", message.c_str());
}

// Compare one run's output changes with the sequence expected from the model
void Bench::check_run(const Run& run, bool last) {
  const Search& search = run.search;
  const int counts = static_cast<int>(search.counts.size());
  const Time closure = count_start(run.edge, counts);
  std::vector<Event> expected;

  // Build the expected changes of the search
  for (int k = 0; k < counts; ++k) {
    const Time set = count_start(run.edge, k);
    const int previous = k == 0 ? run.entry_code : search.counts[k - 1].code;
    if (search.counts[k].code != previous) expected.push_back({set, TRIM, search.counts[k].code});
    expected.push_back({set + HALF_REF, WINDOW_SIGNAL, 1});
    expected.push_back({set + HALF_REF + WINDOW, WINDOW_SIGNAL, 0});
  }

  // Add the closure and the counts that follow it
  if (search.closes) {
    if (search.code != search.counts.back().code) expected.push_back({closure, TRIM, search.code});
    expected.push_back({closure, PARK, 0});
    expected.push_back({closure, CAL_DONE, 1});
    expected.push_back({closure, FAST, 1});
    expected.push_back({closure + HALF_REF, EN, 1});
    expected.push_back({closure + HALF_REF + 16 * REF_PERIOD, FAST, 0});
    expected.push_back({closure + HALF_REF + 8 * REF_PERIOD, FAST_OUT, 1});
    expected.push_back({closure + HALF_REF + 16 * REF_PERIOD, FAST_OUT, 0});
    const auto fall = std::upper_bound(clk_falls_.begin(), clk_falls_.end(), closure);
    if (fall != clk_falls_.end()) expected.push_back({*fall, DIV_RUN, 1});
    for (Time open = closure + HALF_REF; open < run.end; open += 5 * REF_PERIOD) {
      expected.push_back({open, WINDOW_SIGNAL, 1});
      expected.push_back({open + WINDOW, WINDOW_SIGNAL, 0});
    }
  }

  // Report the trial codes seen at each window opening before closure
  std::string seen;
  int windows = 0;
  Time opened = 0;
  for (const Event& event : events_) {
    if (event.time <= run.release || event.time >= run.end) continue;
    if (event.signal == WINDOW_SIGNAL && event.value == 1) {
      if (opened == 0) opened = event.time;
      if (search.closes && event.time > closure) continue;
      int code = run.entry_code;
      for (const Event& change : events_)
        if (change.signal == TRIM && change.time > run.release && change.time <= event.time) code = change.value;
      if (++windows <= 12) seen += " " + code_text(code);
    }
  }
  if (windows > 12) seen += " and " + std::to_string(windows - 12) + " more";
  std::string sums;
  for (int k = 0; k < counts && k < 12; ++k) sums += " " + std::to_string(search.counts[k].sum);
  if (counts > 12) sums += " ...";
  if (!last)
    std::printf("  interrupted run, trial codes%s\n", seen.empty() ? " none" : seen.c_str());
  else if (search.closes)
    std::printf("  trial codes%s, model sums%s, %d repeats, code %s (model %s, kept sum %d)\n", seen.c_str(),
                sums.c_str(), search.repeats, code_text(values_[TRIM]).c_str(), code_text(search.code).c_str(),
                search.kept_sum);
  else
    std::printf("  trial codes%s, model sums%s, no closure expected, cal_done %d, park %d\n", seen.c_str(),
                sums.c_str(), values_[CAL_DONE], values_[PARK]);

  // Compare signal by signal
  for (int signal = 0; signal < SIGNALS; ++signal) {
    if (signal == CAL_FAIL) continue;
    std::vector<std::pair<Time, int>> want, got;
    for (const Event& event : expected)
      if (event.signal == signal && event.time < run.end) want.emplace_back(event.time, event.value);
    for (const Event& event : events_)
      if (event.signal == signal && event.time > run.release && event.time < run.end)
        got.emplace_back(event.time, event.value);
    std::sort(want.begin(), want.end());
    if (want == got) continue;
    size_t at = 0;
    while (at < want.size() && at < got.size() && want[at] == got[at]) ++at;
    auto value_text = [signal](int value) { return signal == TRIM ? code_text(value) : std::to_string(value); };
    char text[200];
    if (at < want.size() && at < got.size())
      std::snprintf(text, sizeof text, "%s change %zu: %s at %.3f T, expected %s at %.3f T after the release edge",
                    SIGNAL_NAMES[signal], at + 1, value_text(got[at].second).c_str(),
                    in_periods(got[at].first - run.edge), value_text(want[at].second).c_str(),
                    in_periods(want[at].first - run.edge));
    else if (at < want.size())
      std::snprintf(text, sizeof text, "%s: missing change to %s at %.3f T after the release edge",
                    SIGNAL_NAMES[signal], value_text(want[at].second).c_str(), in_periods(want[at].first - run.edge));
    else
      std::snprintf(text, sizeof text, "%s: extra change to %s at %.3f T after the release edge", SIGNAL_NAMES[signal],
                    value_text(got[at].second).c_str(), in_periods(got[at].first - run.edge));
    fail(text);
  }

  // Check the first window against a release of rst_n
  if (run.after_rst_n && opened != 0 &&
      (opened - run.release < 9 * HALF_REF || opened - run.release > 11 * HALF_REF)) {
    char text[120];
    std::snprintf(text, sizeof text, "first window opened %.3f T after rst_n, outside 4.5 to 5.5 T",
                  in_periods(opened - run.release));
    fail(text);
  }
}

// Check that an interruption parks the logic at once and holds it parked
void Bench::check_interruption(const Interruption& interruption) {
  std::array<int, SIGNALS> state = RESET_VALUES;
  std::array<int, SIGNALS> parked = RESET_VALUES;
  parked[TRIM] = interruption.trim;
  int early = 0;
  int held = 0;
  for (const Event& event : events_) {
    if (event.signal == CAL_FAIL) continue;
    if (event.time <= interruption.reset_at) state[event.signal] = event.value;
    if (event.time >= interruption.quiet_from && event.time < interruption.reset_at) ++early;
    if (event.time > interruption.reset_at && event.time <= interruption.release) ++held;
  }
  std::printf("  %s: parked at %.3f T and released at %.3f T from the start\n", interruption.cause.c_str(),
              in_periods(interruption.reset_at), in_periods(interruption.release));
  if (early > 0) fail(std::to_string(early) + " output changes after " + interruption.cause + " and before parking");
  for (int signal = 0; signal < SIGNALS; ++signal)
    if (signal != CAL_FAIL && state[signal] != parked[signal])
      fail(std::string(SIGNAL_NAMES[signal]) + " not at its parked value after " + interruption.cause);
  if (held > 0) fail(std::to_string(held) + " output changes while parked after " + interruption.cause);
}

// Compare cal_fail with the two failures over every run
// Each count, repeats and checks after closure included, is judged at the ref
// rise 5 T after its code was set. Eight stopped counts in a row raise the
// ring failure, a running count lowers it, and only rst_n clears the count.
// Each closure sets the band failure when the kept code's sum lies more than
// 4 from 48 and clears it otherwise, and rst_n clears it too. cal_fail is high
// while either failure holds.
enum Verdict { RST_N_LOW, RUNNING_COUNT, STOPPED_COUNT, IN_BAND, OUT_OF_BAND };

void Bench::check_fail(const std::vector<Run>& runs, const std::vector<std::pair<Time, int>>& resets, Time origin,
                       Time end) {
  std::vector<std::pair<Time, Verdict>> judged;

  // Judge the counts and the closure of each run up to its end
  for (const Run& run : runs) {
    const Time until = run.judged_until != 0 ? run.judged_until : run.end;
    const int counts = static_cast<int>(run.search.counts.size());
    for (int k = 0; k < counts && count_start(run.edge, k + 1) < until; ++k)
      judged.emplace_back(count_start(run.edge, k + 1),
                          run.search.counts[k].sum < RUNNING_SUM ? STOPPED_COUNT : RUNNING_COUNT);
    if (!run.search.closes) continue;
    const Time closure = count_start(run.edge, counts);
    if (closure < until)
      judged.emplace_back(closure,
                          std::abs(run.search.kept_sum - TARGET_SUM) > BAND_REACH ? OUT_OF_BAND : IN_BAND);
    const int full = std::min(run.search.sums[run.search.code], 2 * COUNTER_TOP);
    for (int check = counts; count_start(run.edge, check + 1) < until; ++check) {
      const Time open = count_start(run.edge, check) + HALF_REF;
      Time running = 0;
      for (const auto& [on, off] : ring_on_) {
        const Time from = std::max(on, open);
        const Time to = std::min(off, open + WINDOW);
        if (to > from) running += to - from;
      }
      const int sum = static_cast<int>(static_cast<double>(running) / WINDOW * full);
      judged.emplace_back(count_start(run.edge, check + 1), sum < RUNNING_SUM ? STOPPED_COUNT : RUNNING_COUNT);
    }
  }
  for (const auto& [time, level] : resets)
    if (level == 0) judged.emplace_back(time, RST_N_LOW);
  std::sort(judged.begin(), judged.end());

  // Follow both failures, taking cal_fail once every verdict of an edge is in
  std::vector<std::pair<Time, int>> want, got;
  int stopped = 0;
  bool out_of_band = false;
  int level = 0;
  for (size_t at = 0; at < judged.size() && judged[at].first < end; ++at) {
    const auto [time, verdict] = judged[at];
    if (verdict == RST_N_LOW) {
      stopped = 0;
      out_of_band = false;
    } else if (verdict == IN_BAND || verdict == OUT_OF_BAND) {
      out_of_band = verdict == OUT_OF_BAND;
    } else {
      stopped = verdict == STOPPED_COUNT ? stopped + 1 : 0;
    }
    if (at + 1 < judged.size() && judged[at + 1].first == time) continue;
    const int next = stopped >= FAIL_COUNTS || out_of_band ? 1 : 0;
    if (next != level) want.emplace_back(time, next);
    level = next;
  }
  for (const Event& event : events_)
    if (event.signal == CAL_FAIL) got.emplace_back(event.time, event.value);

  // Report and compare the changes
  std::string seen;
  for (const auto& [time, value] : got) {
    char text[60];
    std::snprintf(text, sizeof text, "%s %s at %.3f T", seen.empty() ? "" : ",", value ? "rose" : "fell",
                  in_periods(time - origin));
    seen += text;
  }
  std::printf("  cal_fail%s, model %zu change%s\n", seen.empty() ? " never changed" : seen.c_str(), want.size(),
              want.size() == 1 ? "" : "s");
  if (got == want) return;
  size_t at = 0;
  while (at < want.size() && at < got.size() && want[at] == got[at]) ++at;
  char text[160];
  if (at < want.size() && at < got.size())
    std::snprintf(text, sizeof text, "cal_fail change %zu: %d at %.3f T, expected %d at %.3f T after the first release edge",
                  at + 1, got[at].second, in_periods(got[at].first - origin), want[at].second,
                  in_periods(want[at].first - origin));
  else if (at < want.size())
    std::snprintf(text, sizeof text, "cal_fail: missing change to %d at %.3f T after the first release edge",
                  want[at].second, in_periods(want[at].first - origin));
  else
    std::snprintf(text, sizeof text, "cal_fail: extra change to %d at %.3f T after the first release edge",
                  got[at].second, in_periods(got[at].first - origin));
  fail(text);
}

// Step the logic from event to event
// ref stops after its last edge before ref_stop and comes back on its own
// grid at ref_return, with the level that it left.
void Bench::simulate(const std::vector<std::pair<Time, int>>& resets, Time ref_stop, Time ref_return, Time end) {
  size_t next_reset = 0;
  size_t next_ring = 0;
  bool ring_running = false;
  Time next_ref = REF_PHASE;

  dut_->rst_n = 0;
  dut_->ref_clk = 0;
  dut_->clk = 0;
  read_outputs(values_);
  settle(0);

  for (;;) {
    Time ring_next = NEVER;
    if (ring_running)
      ring_next = std::min(ring_.next(), ring_on_[next_ring].second);
    else if (next_ring < ring_on_.size())
      ring_next = ring_on_[next_ring].first;
    const Time reset_next = next_reset < resets.size() ? resets[next_reset].first : NEVER;
    const Time now = std::min({next_ref, ring_next, reset_next, end});
    if (now == end) break;

    if (now == next_ref) {
      dut_->ref_clk = !dut_->ref_clk;
      if (dut_->ref_clk) ref_rises_.push_back(now);
      next_ref += HALF_REF;
      if (next_ref >= ref_stop && next_ref < ref_return)
        while (next_ref < ref_return) next_ref += REF_PERIOD;
    }
    if (now == ring_next) {
      if (ring_running && now == ring_on_[next_ring].second) {
        ring_.stop();
        ring_running = false;
        ++next_ring;
      } else {
        if (!ring_running) {
          ring_.start(now, dut_->trim);
          ring_running = true;
        }
        ring_.step(dut_->trim);
        dut_->clk = ring_.level();
        (ring_.level() ? clk_rises_ : clk_falls_).push_back(now);
      }
    }
    if (now == reset_next) {
      dut_->rst_n = resets[next_reset].second;
      reset_held_ = resets[next_reset].second == 0;
      ++next_reset;
    }
    settle(now);
  }
}

int Bench::run(int index) {
  context_ = std::make_unique<VerilatedContext>();
  dut_ = std::make_unique<Vgeosyn_cal>(context_.get());
  std::printf("case %s\n", test_.name.c_str());

  // Refuse sums that the ring cannot deliver exactly
  for (int sum : test_.sums)
    if (sum < MIN_SUM) {
      fail("sum " + std::to_string(sum) + " is below " + std::to_string(MIN_SUM) + ", so the count is not exact");
      return failures_;
    }

  // Place the releases and the ring phase apart from the ref edges
  const Time first_release = 4 * REF_PERIOD + 1300000 + (static_cast<Time>(index) * 7919000) % REF_PERIOD;
  const Time ring_phase = 900000 + (static_cast<Time>(index) * 1237000) % 6000000;
  const Time first_edge = release_edge(first_release);
  const Time disturbed_at = first_edge + static_cast<Time>(test_.at * REF_PERIOD);
  const Time disturbed_for = static_cast<Time>(test_.length * REF_PERIOD);

  std::vector<Run> runs;
  std::vector<Interruption> interruptions;
  std::vector<std::pair<Time, int>> resets = {{first_release, 1}};
  const std::array<int, 8>& later_sums = test_.band_changes ? test_.later_sums : test_.sums;
  Time ref_stop = NEVER;
  Time ref_return = NEVER;
  Time end = 0;

  // Start a late ring in the last run, and stop it inside the run if asked
  auto schedule_ring = [&](Time edge) {
    const Time on = test_.stopped_counts >= NEVER_STARTS ? NEVER
                    : test_.stopped_counts > 0           ? ring_change(edge, test_.stopped_counts) + test_.start_inside
                                                         : ring_phase;
    if (test_.stop_count < 0 || on == NEVER) {
      if (on != NEVER) ring_on_.push_back({on, NEVER});
      return;
    }
    ring_on_.push_back({on, ring_change(edge, test_.stop_count)});
    if (test_.stop_counts < NEVER_STARTS)
      ring_on_.push_back({ring_change(edge, test_.stop_count + test_.stop_counts), NEVER});
  };

  switch (test_.disturbance) {
    case UNDISTURBED: {
      schedule_ring(first_edge);
      const Search search = search_from(first_edge, test_.sums, MOST_COUNTS);
      end = end_of(first_edge, search);
      runs.push_back({first_release, first_edge, end, search, true, FIRST_CODE});
      break;
    }

    case RESET: {
      const Time release = disturbed_at + disturbed_for;
      const Time edge = release_edge(release);
      schedule_ring(edge);
      resets.emplace_back(disturbed_at, 0);
      resets.emplace_back(release, 1);
      if (test_.band_changes) ring_.change_band(disturbed_at, later_sums);
      runs.push_back({first_release, first_edge, disturbed_at, search_from(first_edge, test_.sums, MOST_COUNTS), true,
                      FIRST_CODE});
      interruptions.push_back({disturbed_at, disturbed_at, release, FIRST_CODE, "second reset"});
      const Search search = search_from(edge, later_sums, MOST_COUNTS);
      end = end_of(edge, search);
      runs.push_back({release, edge, end, search, true, FIRST_CODE});
      break;
    }

    // Stop the ring before a count after closure, so that the next rise restarts
    // the sequence, and start it again after stopped_counts of the new run
    case RING_STOP: {
      ring_on_.push_back({ring_phase, NEVER});
      const Search first = search_from(first_edge, test_.sums, MOST_COUNTS);
      const int stop = static_cast<int>(first.counts.size()) + test_.stop_count;
      ring_on_.back().second = ring_change(first_edge, stop);
      const Time restart = count_start(first_edge, stop + 1);
      const Time release = restart + REF_PERIOD + 1;
      const Time edge = release_edge(release);
      if (test_.stopped_counts < NEVER_STARTS) ring_on_.push_back({ring_change(edge, test_.stopped_counts), NEVER});
      if (test_.band_changes) ring_.change_band(restart, later_sums);
      runs.push_back({first_release, first_edge, restart, first, true, FIRST_CODE});
      runs.back().judged_until = restart + 1;
      interruptions.push_back({restart, restart, release, first.code, "ring stop after closure"});
      const Search search = search_from(edge, later_sums, MOST_COUNTS);
      end = end_of(edge, search);
      runs.push_back({release, edge, end, search, false, first.code});
      break;
    }

    // Let everything after the loss of ref follow from the recorded edges
    case REF_LOSS:
      ring_on_.push_back({ring_phase, NEVER});
      ref_stop = disturbed_at;
      ref_return = disturbed_at + disturbed_for;
      end = ref_return + 80 * REF_PERIOD;
      break;
  }

  simulate(resets, ref_stop, ref_return, end);

  // Find the parking and the release after a loss of ref
  // ref is taken as lost at the 35th clk rise after its last rise, and found
  // again at the third clk rise after its first rise on return.
  if (test_.disturbance == REF_LOSS) {
    const auto last_rise = std::lower_bound(ref_rises_.begin(), ref_rises_.end(), ref_stop);
    const auto back = std::lower_bound(ref_rises_.begin(), ref_rises_.end(), ref_return);
    const auto lost = std::upper_bound(clk_rises_.begin(), clk_rises_.end(), *(last_rise - 1));
    const auto found = back == ref_rises_.end() ? clk_rises_.end()
                                                : std::upper_bound(clk_rises_.begin(), clk_rises_.end(), *back);
    if (clk_rises_.end() - lost < REF_LOST_CLK_RISES || clk_rises_.end() - found < REF_FOUND_CLK_RISES) {
      fail("the bench's ring or ref stopped before the loss of ref could be judged");
      return failures_;
    }
    const Time parked = *(lost + (REF_LOST_CLK_RISES - 1));
    const Time released = *(found + (REF_FOUND_CLK_RISES - 1));
    const Time missing = ref_stop + (HALF_REF - (ref_stop - REF_PHASE) % HALF_REF) % HALF_REF;
    const Time edge = release_edge(released);
    runs.push_back(
        {first_release, first_edge, missing, search_from(first_edge, test_.sums, MOST_COUNTS), true, FIRST_CODE});
    const int held = code_at(runs.back(), missing);
    interruptions.push_back({missing, parked, released, held, "loss of ref"});
    const Search search = search_from(edge, test_.sums, MOST_COUNTS);
    runs.push_back({released, edge, end_of(edge, search), search, false, held});
  }

  // Check each run and each interruption
  for (size_t run = 0; run < runs.size(); ++run) {
    check_run(runs[run], run + 1 == runs.size());
    if (run < interruptions.size()) check_interruption(interruptions[run]);
  }
  check_fail(runs, resets, first_edge, end);
  if (reset_faults_ > 0)
    fail("outputs left their reset values while rst_n was low, in " + std::to_string(reset_faults_) +
         " evaluations");

  dut_->final();
  if (failures_ == 0)
    std::printf("  pass\n");
  else
    std::printf("  %d failed check%s\n", failures_, failures_ == 1 ? "" : "s");
  return failures_;
}

std::array<int, 8> band(int base, int step) {
  std::array<int, 8> sums{};
  for (int code = 0; code < 8; ++code) sums[code] = base - step * code;
  return sums;
}

std::array<int, 8> fixed(int sum) { return band(sum, 0); }

Case late_inside(const std::string& name, const std::array<int, 8>& sums, int stopped_counts, double into_window) {
  Case test{name, sums};
  test.stopped_counts = stopped_counts;
  test.start_inside = REF_PERIOD / 4 + HALF_REF + static_cast<Time>(into_window * REF_PERIOD);
  return test;
}

Case late(const std::string& name, const std::array<int, 8>& sums, int stopped_counts) {
  Case test{name, sums};
  test.stopped_counts = stopped_counts;
  return test;
}

Case paused(const std::string& name, const std::array<int, 8>& sums, int stop_count, int stop_counts) {
  Case test{name, sums};
  test.stop_count = stop_count;
  test.stop_counts = stop_counts;
  return test;
}

Case disturbed(const std::string& name, const std::array<int, 8>& sums, Disturbance disturbance, double at,
               double length, int stopped_counts = 0) {
  Case test{name, sums};
  test.disturbance = disturbance;
  test.at = at;
  test.length = length;
  test.stopped_counts = stopped_counts;
  return test;
}

Case ring_stop(const std::string& name, const std::array<int, 8>& sums, int count_after_closure,
               int stopped_counts) {
  Case test{name, sums};
  test.disturbance = RING_STOP;
  test.stop_count = count_after_closure;
  test.stopped_counts = stopped_counts;
  return test;
}

Case rebanded(Case test, const std::array<int, 8>& later_sums) {
  test.band_changes = true;
  test.later_sums = later_sums;
  return test;
}

std::vector<Case> cases() {
  std::vector<Case> list = {
      // Fixed clocks at the boundary
      {"fixed clock at 47", fixed(47)},
      {"fixed clock at 48", fixed(48)},
      {"fixed clock at 49", fixed(49)},

      // Code 4 at the boundary
      {"code 4 at 47", band(63, 4)},
      {"code 4 at 48", band(64, 4)},
      {"code 4 at 49", band(65, 4)},
      {"codes 2, 3 and 4 at 48, 47 and 46", band(50, 1)},
      {"code 7 at 48", band(69, 3)},
      {"code 0 at 47", band(47, 2)},

      // Ties between the third and fourth codes
      {"tie 50 and 46, fourth code higher", band(62, 4)},
      {"tie 46 and 50, fourth code lower", band(66, 4)},
      {"tie 49 and 47, fourth code higher", band(55, 2)},
      {"tie 47 and 49, fourth code lower", band(57, 2)},

      // Both ends of the band
      {"every code too fast", band(100, 2)},
      {"every code too slow", band(46, 3)},
      {"every code far too fast", fixed(126)},
      {"every code beyond the counters", fixed(160)},

      // Ring not running yet
      late("late ring, one repeat", band(56, 3), 1),
      late("late ring, four repeats", band(56, 3), 4),
      late("late ring, five repeats", band(56, 3), 5),
      late("late ring, six repeats", band(74, 3), 6),
      late("late ring, 30 repeats", band(62, 4), 30),
      late_inside("late ring starting 1 T into a window", band(62, 4), 1, 1.0),
      late_inside("late ring starting 2.5 T into a window", band(74, 3), 2, 2.5),
      {"slow ring at 24", fixed(24)},

      // Ring that never runs fast enough, held parked
      late("no ring", fixed(48), NEVER_STARTS),
      {"slow ring at 23", fixed(23)},
      {"slow ring at 13", fixed(13)},
      {"low sums at the high codes", {60, 58, 56, 54, 52, 50, 20, 20}},
      late("low sums at the high codes, ring stopped for 2 counts", {60, 58, 56, 54, 52, 50, 20, 20}, 2),

      // Ring that stops during the search
      paused("ring stopped at the second count for 3 counts", band(62, 4), 1, 3),
      paused("ring stopped at the fourth count for 1 count", band(57, 2), 3, 1),
      paused("ring stopped at the third count for good", band(57, 2), 2, NEVER_STARTS),

      // Ring that stops after closure
      ring_stop("ring stopped after closure, starting again at once", band(62, 4), 1, 0),
      ring_stop("ring stopped after closure, starting again after 3 repeats", band(66, 4), 2, 3),
      ring_stop("ring stopped in the normal gear for good", band(55, 2), 5, NEVER_STARTS),

      // Reset in the middle
      disturbed("reset in the second window", band(62, 4), RESET, 9.7, 2.3),
      disturbed("reset during repeats", band(56, 3), RESET, 14.5, 1.3, 4),
      disturbed("reset just before closure", band(57, 2), RESET, 22.9, 3.0),
      disturbed("reset in the fast gear", band(66, 4), RESET, 28.2, 0.6),
      disturbed("reset with no ring", fixed(48), RESET, 40.2, 1.1, NEVER_STARTS),

      // ref lost and found again
      disturbed("ref lost high in the normal gear", band(62, 4), REF_LOSS, 45.3, 10.0),
      disturbed("ref lost low in the normal gear", band(57, 2), REF_LOSS, 50.0, 4.0),
      disturbed("ref lost in the fast gear", band(66, 4), REF_LOSS, 30.5, 20.0),
      disturbed("ref lost in the third count", band(55, 2), REF_LOSS, 14.2, 7.0),
      disturbed("ref lost before the first count", fixed(48), REF_LOSS, 1.6, 6.5),

      // Fast unit onto vctrl, from the eighth ref fall after en
      disturbed("reset just after fast_out rises", band(62, 4), RESET, 31.6, 0.8),
      disturbed("reset late in the fast gear", band(57, 2), RESET, 38.9, 0.6),
      disturbed("ref lost before fast_out rises", band(62, 4), REF_LOSS, 29.2, 8.0),
      disturbed("ref lost just after fast_out rises", band(62, 4), REF_LOSS, 31.7, 6.0),
      ring_stop("restart soon after fast_out rises", band(62, 4), 1, 0),
      ring_stop("restart soon after fast_out rises, starting again after 2 counts", band(57, 2), 1, 2),

      // Ring that stays stopped, flagged on cal_fail
      late("ring starting after 7 stopped counts", band(62, 4), 7),
      late("ring starting after 8 stopped counts", band(62, 4), 8),
      late_inside("ring starting 1.7 T into the ninth count", band(62, 4), 8, 1.7),
      late_inside("ring starting 0.5 T into the ninth count", band(62, 4), 8, 0.5),
      ring_stop("ring stopped after closure, starting again after 6 counts", band(66, 4), 2, 6),
      ring_stop("ring stopped after closure, starting again after 7 counts", band(66, 4), 2, 7),
      ring_stop("ring stopped in the fast gear for good", band(62, 4), 1, NEVER_STARTS),
      disturbed("reset while cal_fail is high", band(62, 4), RESET, 50.2, 1.1, 2),
      disturbed("reset while cal_fail is high, with no ring after it", fixed(48), RESET, 50.2, 1.1, NEVER_STARTS),

      // Kept code out of the band, flagged on cal_fail
      {"fixed clock at 100 MHz", fixed(31)},
      {"fixed clock at 135 MHz", fixed(42)},
      {"fixed clock at 44", fixed(44)},
      {"fixed clock at 52", fixed(52)},
      {"fixed clock at 43", fixed(43)},
      {"fixed clock at 53", fixed(53)},
      {"code 0 at 44", band(44, 2)},
      {"code 0 at 43", band(43, 2)},
      {"code 7 at 52", band(66, 2)},
      {"code 7 at 53", band(67, 2)},
      {"tie 52 and 44, code 5 kept at 44", {68, 64, 60, 56, 52, 44, 40, 36}},
      {"tie 53 and 43, code 5 kept at 43", {70, 66, 62, 58, 53, 43, 40, 38}},
      disturbed("band failure, then rst_n", fixed(42), RESET, 40.2, 1.1),
      rebanded(disturbed("band failure, then rst_n and a good band", fixed(42), RESET, 40.2, 1.1), band(62, 4)),
      rebanded(disturbed("good band, then rst_n and a band failure", band(62, 4), RESET, 40.2, 1.1), fixed(31)),
      ring_stop("band failure, then a stopped ring and the same band", fixed(42), 1, 2),
      rebanded(ring_stop("band failure, then a stopped ring and a good band", fixed(42), 1, 2), band(62, 4)),
      rebanded(ring_stop("band failure, then a ring stopped for 10 counts and a good band", fixed(31), 2, 10),
               band(57, 2)),
      rebanded(ring_stop("good band, then a stopped ring and a band failure", band(62, 4), 2, 1), fixed(53)),
      ring_stop("band failure, then a ring stopped for good", fixed(42), 1, NEVER_STARTS),
      disturbed("band failure, then ref lost", fixed(31), REF_LOSS, 45.3, 10.0),
  };

  // Sweep linear bands across the target
  for (int step : {1, 2, 3, 4, 6})
    for (int base = std::max(44, MIN_SUM + 7 * step); base <= 48 + 7 * step + 4; ++base)
      list.push_back({"band from " + std::to_string(base) + " in steps of " + std::to_string(step), band(base, step)});
  return list;
}

}  // namespace

int main(int argc, char** argv) {
  Verilated::commandArgs(argc, argv);
  const std::vector<Case> list = cases();
  int failures = 0;
  int failed_cases = 0;
  for (size_t index = 0; index < list.size(); ++index) {
    Bench bench(list[index]);
    const int case_failures = bench.run(static_cast<int>(index));
    failures += case_failures;
    if (case_failures > 0) ++failed_cases;
  }
  std::printf("%zu cases, %d failed\n", list.size(), failed_cases);
  std::printf("failures = %d\n", failures);
  return 0;
}
