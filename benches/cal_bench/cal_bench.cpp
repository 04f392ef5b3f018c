// Calibration logic testbench

#include "Vgeosyn_cal.h"
#include "verilated.h"

#include <algorithm>
#include <array>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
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
constexpr int MAX_REPEATS = 4;
constexpr int COUNTER_TOP = 63;
constexpr int MIN_SUM = 13;
constexpr int NEVER_STARTS = 1000;

// Reference model of the search

struct Count {
  int code;
  int sum;
};

struct Search {
  std::vector<Count> counts;
  int code;
  int repeats;
};

// Counts taken before the ring starts read 0. Each counter stops at 63 and a
// window's edges split between them within one, so a sum above 126 reads 126.
Search expected_search(const std::array<int, 8>& sums, int stopped_counts) {
  Search search{{}, 0, 0};

  auto measure = [&](int code) {
    for (;;) {
      const int index = static_cast<int>(search.counts.size());
      const int sum = index < stopped_counts ? 0 : std::min(sums[code], 2 * COUNTER_TOP);
      search.counts.push_back({code, sum});
      if (sum >= RUNNING_SUM || search.repeats == MAX_REPEATS) return sum;
      ++search.repeats;
    }
  };

  // Decide bits 2 and 1 from the top
  int kept = 0;
  for (int bit = 2; bit >= 1; --bit) {
    const int trial = kept | (1 << bit);
    if (measure(trial) >= TARGET_SUM) kept = trial;
  }

  // Try the third code and its neighbour
  const int third = kept | 1;
  const int third_sum = measure(third);
  const int fourth = third_sum >= TARGET_SUM ? std::min(third + 1, 7) : third - 1;
  const int fourth_sum = measure(fourth);

  // Choose between them
  const bool fourth_is_higher = fourth > third;
  const int higher = fourth_is_higher ? fourth : third;
  const int lower = fourth_is_higher ? third : fourth;
  const int higher_sum = fourth_is_higher ? fourth_sum : third_sum;
  const int lower_sum = fourth_is_higher ? third_sum : fourth_sum;
  if (higher_sum >= TARGET_SUM && lower_sum >= TARGET_SUM) {
    search.code = higher;
  } else if (higher_sum < TARGET_SUM && lower_sum < TARGET_SUM) {
    search.code = lower;
  } else {
    const int higher_distance = std::abs(higher_sum - TARGET_SUM);
    const int lower_distance = std::abs(lower_sum - TARGET_SUM);
    search.code = lower_distance < higher_distance ? lower : higher;
  }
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
// second edge of each polarity after the close comes before the read.
class Ring {
 public:
  explicit Ring(const std::array<int, 8>& sums) : sums_(sums) {}

  void start(Time time, int code) {
    running_ = true;
    sum_ = sums_[code];
    anchor_ = time;
    index_ = 0;
    next_ = time;
  }

  Time next() const { return running_ ? next_ : NEVER; }
  bool level() const { return level_; }

  // Toggle, then place the next edge for the present code
  void step(int code) {
    level_ = !level_;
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
  bool running_ = false;
  bool level_ = false;
  int sum_ = 0;
  Time anchor_ = 0;
  Time index_ = 0;
  Time next_ = NEVER;
};

// Cases

struct Case {
  std::string name;
  std::array<int, 8> sums;
  int stopped_counts = 0;     // counts of the last run before the ring starts
  double reset_at = 0;        // second reset, in T after the first release edge
  double reset_length = 0;    // in T
};

struct Event {
  Time time;
  int signal;
  int value;
};

enum Signal { TRIM, PARK, EN, DIV_RUN, FAST, CAL_DONE, WINDOW_SIGNAL, SIGNALS };
const char* const SIGNAL_NAMES[SIGNALS] = {"trim", "park", "en", "div_run", "fast", "cal_done", "window"};
const std::array<int, SIGNALS> RESET_VALUES = {FIRST_CODE, 1, 0, 0, 0, 0, 0};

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

class Bench {
 public:
  explicit Bench(const Case& test) : test_(test), ring_(test.sums) {}

  int run(int index);

 private:
  void read_outputs(std::array<int, SIGNALS>& values) const;
  void settle(Time time);
  void fail(const std::string& message);
  void check_run(Time release, Time edge, Time end, const Search& search, bool last);

  const Case& test_;
  Ring ring_;
  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Vgeosyn_cal> dut_;
  std::array<int, SIGNALS> values_{};
  std::vector<Event> events_;
  std::vector<Time> clk_falls_;
  bool reset_held_ = true;
  int reset_faults_ = 0;
  int failures_ = 0;
};

void Bench::read_outputs(std::array<int, SIGNALS>& values) const {
  values[TRIM] = dut_->trim;
  values[PARK] = dut_->park;
  values[EN] = dut_->en;
  values[DIV_RUN] = dut_->div_run;
  values[FAST] = dut_->fast;
  values[CAL_DONE] = dut_->cal_done;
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
void Bench::check_run(Time release, Time edge, Time end, const Search& search, bool last) {
  const int counts = static_cast<int>(search.counts.size());
  const Time closure = edge + 3 * REF_PERIOD + static_cast<Time>(counts) * 5 * REF_PERIOD;
  std::vector<Event> expected;

  // Build the expected changes
  for (int k = 0; k < counts; ++k) {
    const Time set = edge + 3 * REF_PERIOD + static_cast<Time>(k) * 5 * REF_PERIOD;
    const int previous = k == 0 ? FIRST_CODE : search.counts[k - 1].code;
    if (search.counts[k].code != previous) expected.push_back({set, TRIM, search.counts[k].code});
    expected.push_back({set + HALF_REF, WINDOW_SIGNAL, 1});
    expected.push_back({set + HALF_REF + WINDOW, WINDOW_SIGNAL, 0});
  }
  if (search.code != search.counts.back().code) expected.push_back({closure, TRIM, search.code});
  expected.push_back({closure, PARK, 0});
  expected.push_back({closure, CAL_DONE, 1});
  expected.push_back({closure, FAST, 1});
  expected.push_back({closure + HALF_REF, EN, 1});
  expected.push_back({closure + HALF_REF + 16 * REF_PERIOD, FAST, 0});
  const auto fall = std::upper_bound(clk_falls_.begin(), clk_falls_.end(), closure);
  if (fall != clk_falls_.end()) expected.push_back({*fall, DIV_RUN, 1});

  // Report the trial codes seen at each window opening
  std::string seen;
  Time opened = 0;
  for (const Event& event : events_) {
    if (event.time <= release || event.time >= end) continue;
    if (event.signal == WINDOW_SIGNAL && event.value == 1) {
      if (opened == 0) opened = event.time;
      int code = FIRST_CODE;
      for (const Event& change : events_)
        if (change.signal == TRIM && change.time > release && change.time <= event.time) code = change.value;
      seen += " " + code_text(code);
    }
  }
  if (last) {
    std::string sums;
    for (const Count& count : search.counts) sums += " " + std::to_string(count.sum);
    std::printf("  trial codes%s, model sums%s, %d repeats, code %s (model %s)\n", seen.c_str(), sums.c_str(),
                search.repeats, code_text(values_[TRIM]).c_str(), code_text(search.code).c_str());
  } else {
    std::printf("  interrupted run, trial codes%s\n", seen.empty() ? " none" : seen.c_str());
  }

  // Compare signal by signal
  for (int signal = 0; signal < SIGNALS; ++signal) {
    std::vector<std::pair<Time, int>> want, got;
    for (const Event& event : expected)
      if (event.signal == signal && event.time < end) want.emplace_back(event.time, event.value);
    for (const Event& event : events_)
      if (event.signal == signal && event.time > release && event.time < end) got.emplace_back(event.time, event.value);
    std::sort(want.begin(), want.end());
    if (want == got) continue;
    size_t at = 0;
    while (at < want.size() && at < got.size() && want[at] == got[at]) ++at;
    auto value_text = [signal](int value) { return signal == TRIM ? code_text(value) : std::to_string(value); };
    char text[200];
    if (at < want.size() && at < got.size())
      std::snprintf(text, sizeof text, "%s change %zu: %s at %.3f T, expected %s at %.3f T after the release edge",
                    SIGNAL_NAMES[signal], at + 1, value_text(got[at].second).c_str(), in_periods(got[at].first - edge),
                    value_text(want[at].second).c_str(), in_periods(want[at].first - edge));
    else if (at < want.size())
      std::snprintf(text, sizeof text, "%s: missing change to %s at %.3f T after the release edge",
                    SIGNAL_NAMES[signal], value_text(want[at].second).c_str(), in_periods(want[at].first - edge));
    else
      std::snprintf(text, sizeof text, "%s: extra change to %s at %.3f T after the release edge", SIGNAL_NAMES[signal],
                    value_text(got[at].second).c_str(), in_periods(got[at].first - edge));
    fail(text);
  }

  // Check the first window against the release
  if (opened != 0 && (opened - release < 9 * HALF_REF || opened - release > 11 * HALF_REF)) {
    char text[120];
    std::snprintf(text, sizeof text, "first window opened %.3f T after rst_n, outside 4.5 to 5.5 T",
                  in_periods(opened - release));
    fail(text);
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
  const bool second_reset = test_.reset_length > 0;
  const Time first_edge = release_edge(first_release);
  const Time reset_start = second_reset ? first_edge + static_cast<Time>(test_.reset_at * REF_PERIOD) : NEVER;
  const Time last_release =
      second_reset ? reset_start + static_cast<Time>(test_.reset_length * REF_PERIOD) : first_release;
  const Time last_edge = release_edge(last_release);

  // Start a late ring between the read of a count and the next code
  Time ring_start = ring_phase;
  if (test_.stopped_counts >= NEVER_STARTS)
    ring_start = NEVER;
  else if (test_.stopped_counts > 0)
    ring_start = last_edge + 3 * REF_PERIOD + HALF_REF + static_cast<Time>(test_.stopped_counts) * 5 * REF_PERIOD -
                 3 * REF_PERIOD / 4;

  // Find the model's sequence of each run
  auto stopped_before = [&](Time edge) {
    int stopped = 0;
    while (stopped < NEVER_STARTS &&
           edge + 7 * REF_PERIOD + HALF_REF + static_cast<Time>(stopped) * 5 * REF_PERIOD <= ring_start)
      ++stopped;
    return stopped;
  };
  const Search last_search = expected_search(test_.sums, stopped_before(last_edge));
  const Search first_search = expected_search(test_.sums, stopped_before(first_edge));
  const Time closure = last_edge + 3 * REF_PERIOD + last_search.counts.size() * 5 * REF_PERIOD;
  const Time end = closure + 36 * REF_PERIOD;

  // Script rst_n
  std::vector<std::pair<Time, int>> resets = {{first_release, 1}};
  if (second_reset) {
    resets.emplace_back(reset_start, 0);
    resets.emplace_back(last_release, 1);
  }
  size_t next_reset = 0;

  // Hold reset from time zero
  dut_->rst_n = 0;
  dut_->ref_clk = 0;
  dut_->clk = 0;
  read_outputs(values_);
  settle(0);

  // Step from event to event
  Time next_ref = REF_PHASE;
  bool ring_started = false;
  for (;;) {
    const Time ring_next = ring_started ? ring_.next() : ring_start;
    const Time reset_next = next_reset < resets.size() ? resets[next_reset].first : NEVER;
    const Time now = std::min({next_ref, ring_next, reset_next, end});
    if (now == end) break;

    if (now == next_ref) {
      dut_->ref_clk = !dut_->ref_clk;
      next_ref += HALF_REF;
    }
    if (now == ring_next) {
      if (!ring_started) {
        ring_.start(now, dut_->trim);
        ring_started = true;
      }
      ring_.step(dut_->trim);
      dut_->clk = ring_.level();
      if (!ring_.level()) clk_falls_.push_back(now);
    }
    if (now == reset_next) {
      dut_->rst_n = resets[next_reset].second;
      reset_held_ = resets[next_reset].second == 0;
      ++next_reset;
    }
    settle(now);
  }

  // Check each run
  if (second_reset) check_run(first_release, first_edge, reset_start, first_search, false);
  check_run(last_release, last_edge, end, last_search, true);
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
      {"late ring, one repeat", band(56, 3), 1},
      {"late ring, four repeats", band(56, 3), 4},
      {"late ring, fifth low count taken", band(56, 3), 5},
      {"late ring, two low counts taken, both last sums 48 or more", band(74, 3), 6},
      {"slow ring at 23", fixed(23)},
      {"slow ring at 24", fixed(24)},
      {"slow ring at 13", fixed(13)},
      {"no ring", fixed(48), NEVER_STARTS},
      {"repeats spread over two codes", {60, 58, 56, 54, 52, 50, 20, 20}, 2},
      {"low sums at the high codes", {60, 58, 56, 54, 52, 50, 20, 20}},

      // Reset in the middle
      {"reset in the second window", band(62, 4), 0, 9.7, 2.3},
      {"reset during repeats", band(56, 3), 4, 14.5, 1.3},
      {"reset just before closure", band(57, 2), 0, 22.9, 3.0},
      {"reset in the fast gear", band(66, 4), 0, 28.2, 0.6},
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
