// ------------------------------------------------------------------
// wr_logic_bench.cpp       self-checking bench of the test logic
// ------------------------------------------------------------------

#include <algorithm>
#include <array>
#include <cstdarg>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <limits>
#include <memory>
#include <string>
#include <vector>

#include "Vwr_logic_bench_top.h"
#include "verilated.h"

namespace {

// ==================================================================
// Units and design constants
// ==================================================================

using Time = int64_t;  // femtoseconds

constexpr Time PS    = 1000;
constexpr Time NS    = 1000 * PS;
constexpr Time NEVER = std::numeric_limits<Time>::max();

constexpr int TAPS       = 40;
constexpr int WINDOW     = 1024;
constexpr int RUN_MIN    = 18;
constexpr int RUN_MAX    = 22;
constexpr int COUNT_BITS = 15;
constexpr int WORD_BITS  = COUNT_BITS + 1;

// Latency of the design in REF_CLK rising edges, counted from the
// first one after TEST rises. TEST passes two synchroniser stages, so
// EN rises on edge 3, the window opens on edge 4 and its words are
// captured on edges 5 to WINDOW + 4. DONE must follow within a few
// cycles of both clocks.
constexpr int FIRST_WORD_EDGE = 5;
constexpr int LAST_WORD_EDGE  = WINDOW + 4;
constexpr int DONE_REF_CYCLES = 4;
constexpr int DONE_TCK_CYCLES = 4;

constexpr double ring_period(double megahertz) { return 1e9 / megahertz; }

// Tap events fall on even femtoseconds and clock edges on odd ones, so
// a flop never sees its data and its clock change together.
Time even(double time) { return 2 * static_cast<Time>(std::llround(time / 2.0)); }

// ==================================================================
// Tap waveforms
// ==================================================================

// Tap j carries ideal phase phase[j] (j unless the taps are crossed)
// and its edges move by shift[j], the edge mismatch less the sampling
// offset of its flop. A flop whose clock arrives o after its data reads
// the tap o later, which the bench applies as edges o early.
struct Glitch {
    int  tap;
    Time from;
    Time to;
};

struct Ring {
    bool                     running = true;
    double                   period  = ring_period(400);
    double                   duty    = 0.5;
    double                   origin  = 0;
    std::array<double, TAPS> shift{};
    std::array<int, TAPS>    phase{};
    std::array<int, TAPS>    held{};
    uint64_t                 stopped_word = 0;
    std::vector<Glitch>      glitches;

    Ring() {
        for (int j = 0; j < TAPS; j++) {
            phase[j] = j;
            held[j]  = -1;
        }
    }

    bool toggling(int tap) const { return running && held[tap] < 0; }
};

class TapSource {
  public:
    explicit TapSource(const Ring& ring) : ring_(ring) {}

    int level(int tap, Time time) const {
        int value;
        if (ring_.held[tap] >= 0)
            value = ring_.held[tap];
        else if (!ring_.running)
            value = static_cast<int>((ring_.stopped_word >> tap) & 1);
        else
            value = toggling_level(tap, time);
        for (const Glitch& glitch : ring_.glitches)
            if (glitch.tap == tap && glitch.from <= time && time < glitch.to)
                value ^= 1;
        return value;
    }

    uint64_t word(Time time) const {
        uint64_t result = 0;
        for (int j = 0; j < TAPS; j++)
            result |= static_cast<uint64_t>(level(j, time)) << j;
        return result;
    }

    // first time after `time` at which the tap may change
    Time next_edge(int tap, Time time) const {
        Time next = NEVER;
        if (ring_.toggling(tap)) {
            int64_t n = cycle(tap, time);
            for (int64_t m = n - 1; m <= n + 2; m++) {
                Time up   = rise(tap, m);
                Time down = fall(tap, m);
                if (up > time) next = std::min(next, up);
                if (down > time) next = std::min(next, down);
            }
        }
        for (const Glitch& glitch : ring_.glitches) {
            if (glitch.tap != tap) continue;
            if (glitch.from > time) next = std::min(next, glitch.from);
            if (glitch.to > time) next = std::min(next, glitch.to);
        }
        return next;
    }

  private:
    double first_rise(int tap) const {
        return ring_.origin + ring_.phase[tap] * ring_.period / TAPS + ring_.shift[tap];
    }
    Time rise(int tap, int64_t n) const { return even(first_rise(tap) + n * ring_.period); }
    Time fall(int tap, int64_t n) const {
        return even(first_rise(tap) + (n + ring_.duty) * ring_.period);
    }
    int64_t cycle(int tap, Time time) const {
        return static_cast<int64_t>(std::floor((time - first_rise(tap)) / ring_.period));
    }
    int toggling_level(int tap, Time time) const {
        int64_t n = cycle(tap, time);
        for (int64_t m = n - 1; m <= n + 1; m++)
            if (rise(tap, m) <= time && time < fall(tap, m)) return 1;
        return 0;
    }

    const Ring& ring_;
};

// ==================================================================
// Reference model of the test mode
// ==================================================================

// A good word is one circular run of RUN_MIN to RUN_MAX ones: starting
// where a one follows a zero, the next `ones` bits are all ones.
bool word_good(uint64_t word) {
    int ones = 0;
    for (int j = 0; j < TAPS; j++) ones += static_cast<int>((word >> j) & 1);
    if (ones < RUN_MIN || ones > RUN_MAX) return false;

    int start = -1;
    for (int j = 0; j < TAPS; j++) {
        int here     = static_cast<int>((word >> j) & 1);
        int previous = static_cast<int>((word >> ((j + TAPS - 1) % TAPS)) & 1);
        if (here && !previous) start = j;
    }
    for (int k = 0; k < ones; k++)
        if (!((word >> ((start + k) % TAPS)) & 1)) return false;
    return true;
}

struct Expectation {
    int    pass      = 1;
    int    bad_words = 0;
    double count     = 0;
};

// REF_CLK rising edge k (from 1) after TEST rises at `test_rise`
Time reference_edge(Time first, Time period, Time test_rise, int k) {
    int64_t before = (test_rise - first) / period;
    Time    edge   = first + before * period;
    while (edge <= test_rise) edge += period;
    return edge + (k - 1) * period;
}

Expectation expect(const Ring& ring, Time first, Time period, Time test_rise) {
    Expectation result;
    TapSource   source(ring);
    for (int k = FIRST_WORD_EDGE; k <= LAST_WORD_EDGE; k++) {
        if (!word_good(source.word(reference_edge(first, period, test_rise, k))))
            result.bad_words++;
    }
    result.pass  = result.bad_words == 0;
    result.count = ring.toggling(0) ? WINDOW * static_cast<double>(period) / (4.0 * ring.period) : 0.0;
    return result;
}

// ==================================================================
// Simulation of the block
// ==================================================================

struct Clock {
    Time period = 20 * NS;  // a multiple of 4 fs
    Time first  = 1;        // odd
    Time next   = 1;
    int  level  = 0;

    void start(Time now, Time new_period) {
        period = new_period;
        first  = (now + 4 * PS) | 1;
        next   = first;
        level  = 0;
    }
    void toggle() {
        level ^= 1;
        next += period / 2;
    }
};

// What the monitors saw in one test
struct Observation {
    Time              test_rise = NEVER;
    std::vector<Time> ref_edges;
    std::vector<int>  en_at_edge;
    Time              done_rise  = NEVER;
    int               en_at_done = -1;
    std::vector<int>  so_bits;
};

class Bench {
  public:
    explicit Bench(VerilatedContext* context)
        : context_(context), top_(new Vwr_logic_bench_top{context}), source_(ring_) {
        top_->test    = 0;
        top_->ref_clk = 0;
        top_->tck     = 0;
        top_->tap     = 0;
        context_->time(0);
        top_->eval();
    }
    ~Bench() { top_->final(); }

    Time now() const { return now_; }
    const Clock& reference() const { return reference_; }
    Observation& observed() { return observed_; }

    // both clocks start low and rise first a few ps from now
    void start_clocks(Time reference_period, Time tck_period) {
        top_->ref_clk = 0;
        top_->tck     = 0;
        top_->eval();
        watch_low();
        reference_.start(now_, reference_period);
        tck_.start(now_, tck_period);
    }
    int take_low_violations() {
        int count       = low_violations_;
        low_violations_ = 0;
        return count;
    }

    void set_ring(const Ring& ring) {
        ring_ = ring;
        for (int j = 0; j < TAPS; j++) {
            set_tap(j, source_.level(j, now_));
            tap_next_[j] = source_.next_edge(j, now_);
        }
        top_->eval();
    }

    void set_test(int level) {
        top_->test = level;
        if (level) {
            observed_           = Observation{};
            observed_.test_rise = now_;
        }
        top_->eval();
        watch_low();
    }

    // ignore the monitors of TEST low until the given time
    void settle_until(Time time) { settled_ = time; }

    void run_until(Time time) {
        for (;;) {
            Time next = std::min(reference_.next, tck_.next);
            for (int j = 0; j < TAPS; j++) next = std::min(next, tap_next_[j]);
            if (next > time) break;
            step(next);
        }
        now_ = time;
    }

  private:
    void set_tap(int tap, int level) {
        uint64_t bit = uint64_t{1} << tap;
        top_->tap    = level ? (top_->tap | bit) : (top_->tap & ~bit);
    }

    void step(Time time) {
        now_ = time;
        context_->time(static_cast<uint64_t>(time));

        // sampled just before the clock edges
        if (reference_.next == time && reference_.level == 0 && top_->test) {
            observed_.ref_edges.push_back(time);
            observed_.en_at_edge.push_back(top_->en);
        }
        if (tck_.next == time && tck_.level == 0 && observed_.done_rise != NEVER &&
            observed_.so_bits.size() < WORD_BITS)
            observed_.so_bits.push_back(top_->so);

        if (reference_.next == time) {
            reference_.toggle();
            top_->ref_clk = reference_.level;
        }
        if (tck_.next == time) {
            tck_.toggle();
            top_->tck = tck_.level;
        }
        for (int j = 0; j < TAPS; j++) {
            if (tap_next_[j] != time) continue;
            set_tap(j, source_.level(j, time));
            tap_next_[j] = source_.next_edge(j, time);
        }

        int div4_before = top_->div4;
        top_->eval();

        if (top_->test && top_->done && observed_.done_rise == NEVER) {
            observed_.done_rise  = time;
            observed_.en_at_done = top_->en;
        }
        if (!top_->test && top_->div4 != div4_before && time > settled_) low_violations_++;
        watch_low();
    }

    void watch_low() {
        if (!top_->test && now_ > settled_ && (top_->en || top_->so || top_->done))
            low_violations_++;
    }

    VerilatedContext*                    context_;
    std::unique_ptr<Vwr_logic_bench_top> top_;
    Ring                                 ring_;
    TapSource                            source_;
    std::array<Time, TAPS>               tap_next_{};
    Clock                                reference_;
    Clock                                tck_;
    Observation                          observed_;
    Time                                 now_            = 0;
    Time                                 settled_        = NEVER;
    int                                  low_violations_ = 0;
};

// ==================================================================
// Checks and their tally
// ==================================================================

struct Tally {
    int cases    = 0;
    int checks   = 0;
    int failures = 0;

    void check(const std::string& name, bool good, const std::string& what) {
        checks++;
        if (good) return;
        failures++;
        std::printf("FAIL %s: %s\n", name.c_str(), what.c_str());
    }
};

std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));
std::string format(const char* pattern, ...) {
    char    text[512];
    va_list arguments;
    va_start(arguments, pattern);
    std::vsnprintf(text, sizeof text, pattern, arguments);
    va_end(arguments);
    return text;
}

// ==================================================================
// One test from TEST high to the read-out
// ==================================================================

enum class Verdict { PASS, FAIL };

struct Plan {
    std::string name;
    Ring        ring;
    Time        ref_period;
    Time        tck_period;
    Verdict     intended;
    // edits the ring once the REF_CLK edges of the test are known
    std::function<void(Ring&, const std::function<Time(int)>&)> prepare;
    int         drop_at_edge    = 0;  // TEST falls after this REF_CLK edge
    int         drop_after_bits = 0;  // TEST falls after this many SO bits
};

constexpr int LOW_CYCLES = 8;

int decode_count(const std::vector<int>& bits) {
    int count = 0;
    for (size_t k = 1; k < bits.size(); k++) count = 2 * count + bits[k];
    return count;
}

// Runs the plan from TEST low, and leaves TEST low again.
void run_test(Bench& bench, Tally& tally, const Plan& plan) {
    const std::string& name = plan.name;

    Time start = bench.now();
    bench.start_clocks(plan.ref_period, plan.tck_period);
    Time first     = bench.reference().first;
    Time test_rise = even(first + LOW_CYCLES * plan.ref_period + plan.ref_period / 3.0);
    auto edge      = [&](int k) { return reference_edge(first, plan.ref_period, test_rise, k); };

    Ring ring = plan.ring;
    ring.origin += start;
    if (plan.prepare) plan.prepare(ring, edge);
    bench.set_ring(ring);

    Expectation model = expect(ring, first, plan.ref_period, test_rise);
    if (plan.intended == Verdict::PASS)
        tally.check(name, model.pass == 1,
                    format("stimulus: the model finds %d bad words where none were meant", model.bad_words));
    else
        tally.check(name, model.pass == 0, "stimulus: the model finds no bad word where some were meant");

    bench.run_until(test_rise);
    tally.check(name, bench.take_low_violations() == 0,
                "EN, SO or DONE high, or DIV4 moving, while TEST is low");
    bench.set_test(1);

    // TEST dropped in the window
    if (plan.drop_at_edge > 0) {
        bench.run_until(edge(plan.drop_at_edge) + plan.ref_period / 3);
        bench.set_test(0);
        bench.run_until(bench.now() + 2 * LOW_CYCLES * plan.ref_period);
        tally.check(name, bench.observed().done_rise == NEVER, "DONE rose in a test cut short");
        tally.check(name, bench.take_low_violations() == 0,
                    "EN, SO or DONE high, or DIV4 moving, after TEST fell in the window");
        std::printf("case %s: TEST dropped after REF_CLK edge %d\n", name.c_str(), plan.drop_at_edge);
        return;
    }

    Time limit = edge(LAST_WORD_EDGE) + DONE_REF_CYCLES * plan.ref_period +
                 (DONE_TCK_CYCLES + WORD_BITS + 2) * plan.tck_period;
    Time chunk = plan.ref_period;
    int  wanted_bits = plan.drop_after_bits > 0 ? plan.drop_after_bits : WORD_BITS;
    while (bench.now() < limit && bench.observed().so_bits.size() < static_cast<size_t>(wanted_bits))
        bench.run_until(bench.now() + chunk);
    Observation seen = bench.observed();

    // EN over the window
    bool en_held = seen.en_at_edge.size() >= static_cast<size_t>(LAST_WORD_EDGE);
    for (int k = FIRST_WORD_EDGE; en_held && k <= LAST_WORD_EDGE; k++)
        en_held = seen.en_at_edge[k - 1] == 1 && seen.ref_edges[k - 1] == edge(k);
    tally.check(name, en_held, "EN low at a REF_CLK edge whose word is judged");

    // DONE
    Time done_by = edge(LAST_WORD_EDGE) + DONE_REF_CYCLES * plan.ref_period + DONE_TCK_CYCLES * plan.tck_period;
    tally.check(name, seen.done_rise != NEVER && seen.done_rise > edge(LAST_WORD_EDGE) && seen.done_rise <= done_by,
                seen.done_rise == NEVER ? std::string("DONE never rose")
                                        : format("DONE rose %.3f ns after the last judged word, allowed 0 to %.3f",
                                                 (seen.done_rise - edge(LAST_WORD_EDGE)) / double(NS),
                                                 (done_by - edge(LAST_WORD_EDGE)) / double(NS)));
    tally.check(name, seen.en_at_done == 0, "EN still high when DONE rose");

    if (plan.drop_after_bits > 0) {
        bench.set_test(0);
        bench.run_until(bench.now() + LOW_CYCLES * plan.ref_period);
        tally.check(name, bench.take_low_violations() == 0,
                    "EN, SO or DONE high, or DIV4 moving, after TEST fell in the read-out");
        std::printf("case %s: TEST dropped after %d SO bits\n", name.c_str(), plan.drop_after_bits);
        return;
    }

    // read-out: pass bit, then the count from its MSB
    bool read = seen.so_bits.size() == WORD_BITS;
    int  pass  = read ? seen.so_bits[0] : -1;
    int  count = read ? decode_count(seen.so_bits) : -1;
    tally.check(name, read, format("%zu of %d SO bits read after DONE", seen.so_bits.size(), WORD_BITS));
    tally.check(name, read && pass == model.pass,
                format("pass bit %d, model %d (%d bad words)", pass, model.pass, model.bad_words));
    tally.check(name, read && std::fabs(count - model.count) <= 1.0,
                format("count %d, model %.2f", count, model.count));

    bench.set_test(0);
    bench.run_until(bench.now() + LOW_CYCLES * plan.ref_period);
    tally.check(name, bench.take_low_violations() == 0,
                "EN, SO or DONE high, or DIV4 moving, after TEST fell");

    std::printf("case %s: pass %d count %d, model pass %d count %.2f with %d bad words of %d\n", name.c_str(),
                pass, count, model.pass, model.count, model.bad_words, WINDOW);
}

// ==================================================================
// Stimulus helpers
// ==================================================================

// Reference periods are a few ps off the round figure, so that the
// sampling instant walks across one whole ring period in the window.
Time reference_period(double megahertz, double walk_ps) {
    Time period = static_cast<Time>(std::llround(1e9 / megahertz + walk_ps * PS));
    return period - period % 4;
}

Ring ring_at(double megahertz) {
    Ring ring;
    ring.period = ring_period(megahertz);
    return ring;
}

// Fixed-seed generator, the same on every platform
class Draw {
  public:
    explicit Draw(uint64_t seed) : state_(seed) {}
    double uniform(double low, double high) {
        state_ ^= state_ << 13;
        state_ ^= state_ >> 7;
        state_ ^= state_ << 17;
        return low + (high - low) * static_cast<double>(state_ >> 11) * 0x1.0p-53;
    }

  private:
    uint64_t state_;
};

// A one-bit glitch on the word captured at REF_CLK edge k, on a tap
// whose neighbours agree with it, so the word gets a second run.
void glitch_word(Ring& ring, Time at) {
    TapSource source(ring);
    uint64_t  word = source.word(at);
    for (int j = 4; j < TAPS - 2; j++) {
        bool alike = true;
        for (int d = -2; d <= 2; d++)
            alike = alike && ((word >> (j + d)) & 1) == ((word >> j) & 1);
        if (!alike) continue;
        ring.glitches.push_back(Glitch{j, even(at - 100.0 * PS), even(at + 100.0 * PS)});
        return;
    }
}

std::vector<Plan> plans() {
    std::vector<Plan> list;
    const double lsb_640 = ring_period(640) / TAPS;

    auto add = [&](const std::string& name, Ring ring, double ref_mhz, double walk_ps, double tck_mhz,
                   Verdict intended) -> Plan& {
        Plan plan;
        plan.name       = name;
        plan.ring       = ring;
        plan.ref_period = reference_period(ref_mhz, walk_ps);
        plan.tck_period = reference_period(tck_mhz, 0);
        plan.intended   = intended;
        list.push_back(plan);
        return list.back();
    };

    // frequency and count over the range
    add("ring400_ref25", ring_at(400), 25, 2.5, 200, Verdict::PASS);
    add("ring640_ref10", ring_at(640), 10, 1.5, 100, Verdict::PASS);
    add("ring240_ref50", ring_at(240), 50, 4.1, 37, Verdict::PASS);

    // sampling offsets of 20 ps at 640 MHz with 0.4 LSB of mismatch.
    // Alternate spacings of 0.6 and 1.4 LSB, and the later tap of each
    // close pair read 20 ps late, leave 3.4 ps between them.
    {
        Ring ring = ring_at(640);
        for (int j = 0; j < TAPS; j++)
            ring.shift[j] = (j % 2 ? -0.2 : 0.2) * lsb_640 - (j % 2 ? 20.0 : 0.0) * PS;
        add("sampling_worst", ring, 10, 1.5, 100, Verdict::PASS);
    }
    for (uint64_t seed = 1; seed <= 3; seed++) {
        Ring ring = ring_at(640);
        Draw draw(0x9e3779b97f4a7c15ULL * seed);
        for (int j = 0; j < TAPS; j++)
            ring.shift[j] = draw.uniform(-0.2, 0.2) * lsb_640 - draw.uniform(0.0, 20.0) * PS;
        add("sampling_random" + std::to_string(seed), ring, 10, 1.5, 100, Verdict::PASS);
    }
    // 30 ps puts the close pairs out of order, which must be flagged
    {
        Ring ring = ring_at(640);
        for (int j = 0; j < TAPS; j++)
            ring.shift[j] = (j % 2 ? -0.2 : 0.2) * lsb_640 - (j % 2 ? 30.0 : 0.0) * PS;
        add("sampling_beyond_budget", ring, 10, 1.5, 100, Verdict::FAIL);
    }

    // run lengths
    for (int ones : {18, 22, 17, 23}) {
        Ring ring = ring_at(400);
        ring.duty = ones / double(TAPS);
        bool good = ones >= RUN_MIN && ones <= RUN_MAX;
        add("run_of_" + std::to_string(ones), ring, 25, 2.5, 200, good ? Verdict::PASS : Verdict::FAIL);
    }

    // two runs and no run
    {
        Ring ring     = ring_at(400);
        ring.held[13] = 0;
        add("two_runs_stuck_tap", ring, 25, 2.5, 200, Verdict::FAIL);
    }
    {
        Ring ring     = ring_at(400);
        ring.phase[7] = 8;
        ring.phase[8] = 7;
        add("two_runs_crossed_taps", ring, 25, 2.5, 200, Verdict::FAIL);
    }
    {
        Ring ring    = ring_at(400);
        ring.running = false;
        add("no_run_low", ring, 50, 0, 200, Verdict::FAIL);
        ring.stopped_word = (uint64_t{1} << TAPS) - 1;
        add("no_run_high", ring, 50, 0, 200, Verdict::FAIL);
        ring.stopped_word = ((uint64_t{1} << 20) - 1) << 5;
        add("stopped_on_good_word", ring, 50, 0, 200, Verdict::PASS);
    }

    // one bad word at each end of the window, and just outside it
    struct Single {
        const char* name;
        int         edge;
        Verdict     intended;
    };
    for (Single single : {Single{"bad_first_word", FIRST_WORD_EDGE, Verdict::FAIL},
                          Single{"bad_last_word", LAST_WORD_EDGE, Verdict::FAIL},
                          Single{"bad_word_before_window", FIRST_WORD_EDGE - 1, Verdict::PASS},
                          Single{"bad_word_after_window", LAST_WORD_EDGE + 1, Verdict::PASS}}) {
        int   at   = single.edge;
        Plan& plan = add(single.name, ring_at(400), 25, 2.5, 200, single.intended);
        plan.prepare = [at](Ring& ring, const std::function<Time(int)>& edge) { glitch_word(ring, edge(at)); };
    }

    // TEST dropped in the window and in the read-out, then a clean test
    {
        Ring ring = ring_at(400);
        ring.duty = 17.0 / TAPS;
        Plan& cut = add("test_dropped_in_window", ring, 25, 2.5, 200, Verdict::FAIL);
        cut.drop_at_edge = 500;
        add("retest_after_drop", ring_at(400), 25, 2.5, 200, Verdict::PASS);
        Plan& readout = add("test_dropped_in_readout", ring_at(400), 25, 2.5, 200, Verdict::PASS);
        readout.drop_after_bits = 5;
        add("retest_after_readout_drop", ring_at(640), 10, 1.5, 100, Verdict::PASS);
    }
    return list;
}

}  // namespace

// ==================================================================
// Entry
// ==================================================================

int main(int argc, char** argv) {
    auto context = std::make_unique<VerilatedContext>();
    context->randReset(2);
    context->randSeed(11);
    context->commandArgs(argc, argv);

    std::vector<std::string> only;
    for (int k = 1; k < argc; k++)
        if (argv[k][0] != '+') only.push_back(argv[k]);

    Bench bench(context.get());
    Tally tally;

    // Power-up state is random. TEST starts high and falls at 1 ns, so
    // the edge-triggered reset of the RTL acts as the level-sensitive
    // reset of the silicon does; the Icarus reset test covers the
    // power-up itself.
    bench.start_clocks(20 * NS, 5 * NS);
    bench.set_test(1);
    bench.run_until(1 * NS);
    bench.set_test(0);
    bench.settle_until(2 * NS);
    bench.run_until(100 * NS);

    std::printf("bench start\n");
    for (const Plan& plan : plans()) {
        if (!only.empty() && std::find(only.begin(), only.end(), plan.name) == only.end()) continue;
        tally.cases++;
        run_test(bench, tally, plan);
        std::fflush(stdout);
    }
    std::printf("bench cases = %d checks = %d failures = %d\n", tally.cases, tally.checks, tally.failures);
    return 0;
}
