// Stage solver tests
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <iostream>
#include <memory>
#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "common/error.h"
#include "stage/solver.h"
#include "test_support.h"

using namespace vorcc;
using namespace vorcc::stage;
using vorcc::testing::errorOf;

namespace {

constexpr double vdd = 1.8;
constexpr double edge = 50e-12;  // source edge of the closed-form cases, s
constexpr double accuracy = 1e-3;

parasitics::Network network(size_t nodes, std::vector<parasitics::Resistor> resistors,
                            std::vector<parasitics::Capacitor> capacitors) {
  parasitics::Network net;
  net.name = "n1";
  for (size_t node = 0; node < nodes; ++node) net.nodes.push_back("n1:" + std::to_string(node + 1));
  net.resistors = std::move(resistors);
  net.capacitors = std::move(capacitors);
  return net;
}

std::shared_ptr<NortonSource> voltageStep(size_t node, double ohms, double time, double from, double to) {
  return std::make_shared<NortonSource>(node, ohms, PiecewiseLinear({time, time}, {from, to}));
}

Watch swing(size_t node, bool rising = true) {
  if (rising) return {node, true, {0.2 * vdd, 0.5 * vdd, 0.8 * vdd}};
  return {node, false, {0.8 * vdd, 0.5 * vdd, 0.2 * vdd}};
}

// Time at which a monotonic waveform reaches the level, by bisection
double solveCrossing(const std::function<double(double)>& wave, double level, bool rising, double low,
                     double high) {
  for (int i = 0; i < 200; ++i) {
    double middle = 0.5 * (low + high);
    bool past = rising ? wave(middle) >= level : wave(middle) <= level;
    (past ? high : low) = middle;
  }
  return 0.5 * (low + high);
}

struct Timing {
  double delay, slew;
};

Timing timing(const std::vector<double>& crossings, double from) {
  return {crossings.at(1) - from, crossings.at(2) - crossings.at(0)};
}

Timing closedTiming(const std::function<double(double)>& wave, bool rising, double from, double until) {
  std::vector<double> crossings;
  for (double share : {0.2, 0.5, 0.8}) {
    double level = (rising ? share : 1 - share) * vdd;
    crossings.push_back(solveCrossing(wave, level, rising, from, until));
  }
  return timing(crossings, from);
}

// Relative error of delay and slew, printed, and the worse of the two
double compare(const std::string& name, Timing found, Timing expected) {
  double delayError = std::abs(found.delay / expected.delay - 1);
  double slewError = std::abs(found.slew / expected.slew - 1);
  std::printf("stage: %s delay %.4f ps (closed form %.4f ps, error %.2e), slew %.4f ps (%.4f ps, %.2e)\n",
              name.c_str(), found.delay * 1e12, expected.delay * 1e12, delayError, found.slew * 1e12,
              expected.slew * 1e12, slewError);
  return std::max(delayError, slewError);
}

// Step response of two RC sections, the source behind the first resistor
struct Ladder {
  double r1, c1, r2, c2;

  // Voltages of the near (0) and far (1) node at s after the edge
  double at(int node, double s) const {
    if (s <= 0) return 0;
    double a00 = -(1 / r1 + 1 / r2) / c1, a01 = 1 / (r2 * c1), a10 = 1 / (r2 * c2), a11 = -1 / (r2 * c2);
    double trace = a00 + a11, det = a00 * a11 - a01 * a10;
    double root = std::sqrt(trace * trace - 4 * det);
    double fast = 0.5 * (trace - root), slow = 0.5 * (trace + root);

    // Eigenvectors (a01, lambda - a00), weighted so that both nodes start at 0
    double fx = a01, fy = fast - a00, sx = a01, sy = slow - a00;
    double det2 = fx * sy - sx * fy;
    double wf = (-vdd * sy + vdd * sx) / det2, ws = (-fx * vdd + fy * vdd) / det2;
    double ef = std::exp(fast * s), es = std::exp(slow * s);
    return node == 0 ? vdd + wf * fx * ef + ws * sx * es : vdd + wf * fy * ef + ws * sy * es;
  }
};

// A capacitance that changes from c1 to c2 once its node rises through the threshold, as a receiver pin does
class SwitchedCapacitor : public Source {
 public:
  SwitchedCapacitor(size_t node, double c1, double c2, double threshold)
      : Source(node), c1_(c1), c2_(c2), threshold_(threshold) {}

  Stamp stamp(double, double, Side) const override { return {}; }
  double capacitance() const override { return latched_ ? c2_ : c1_; }
  std::optional<double> switchTime(double start, double startVoltage, double end, double endVoltage) const override {
    if (latched_ || endVoltage < threshold_) return std::nullopt;
    earliestStart = std::min(earliestStart, start);
    return start + (end - start) * (threshold_ - startVoltage) / (endVoltage - startVoltage);
  }
  void latch(double time) override {
    latched_ = true;
    latchTime = time;
  }
  void reset() override {
    latched_ = false;
    latchTime.reset();
    earliestStart = INFINITY;
  }

  std::optional<double> latchTime;
  mutable double earliestStart = INFINITY;  // start of the first step in which the switch was found

 private:
  double c1_, c2_, threshold_;
  bool latched_ = false;
};

// Current k (vdd - v)^2 from 'start' on, as a transistor in saturation charges its node
class SquareLawSource : public Source {
 public:
  SquareLawSource(size_t node, double k, double start) : Source(node), k_(k), start_(start) {}

  Stamp stamp(double time, double voltage, Side side) const override {
    bool on = side == Side::after ? time >= start_ : time > start_;
    if (!on || voltage >= vdd) return {};
    return {k_ * (vdd - voltage) * (vdd - voltage), 2 * k_ * (vdd - voltage)};
  }
  bool nonlinear() const override { return true; }
  std::vector<double> breakpoints() const override { return {start_}; }

 private:
  double k_, start_;
};

// A current that reverses whenever its node passes the threshold, so that no step ends on a solution
class ReversingSource : public Source {
 public:
  ReversingSource(size_t node, double amps, double threshold) : Source(node), amps_(amps), threshold_(threshold) {}

  Stamp stamp(double, double voltage, Side) const override { return {voltage <= threshold_ ? amps_ : -amps_, 0}; }
  bool nonlinear() const override { return true; }

 private:
  double amps_, threshold_;
};

// One node behind a resistor, stepped from 0 to vdd at the edge
Circuit onePole(double ohms, double farads) {
  Circuit circuit(network(1, {}, {{0, farads}}));
  circuit.addSource(voltageStep(0, ohms, edge, 0, vdd));
  return circuit;
}

Circuit twoSections(const Ladder& ladder) {
  Circuit circuit(network(2, {{0, 1, ladder.r2}}, {{0, ladder.c1}, {1, ladder.c2}}));
  circuit.addSource(voltageStep(0, ladder.r1, edge, 0, vdd));
  return circuit;
}

}  // namespace

TEST(StageSolver, OnePoleStepMatchesClosedForm) {
  double worst = 0;
  for (auto [ohms, farads] : {std::pair{100.0, 100e-15}, {1000.0, 10e-15}, {2000.0, 100e-15}, {500.0, 1e-15}}) {
    Circuit circuit = onePole(ohms, farads);
    Result result = simulate(circuit, {0, {swing(0)}, {}});
    double tau = ohms * farads;
    Timing expected{tau * std::log(2.0), tau * std::log(4.0)};
    char name[80];
    std::snprintf(name, sizeof name, "one pole %g ohm %g fF (%d steps)", ohms, farads * 1e15, result.steps);
    worst = std::max(worst, compare(name, timing(result.crossings[0], edge), expected));
  }
  std::printf("stage: one pole worst error %.2e\n", worst);
  EXPECT_LT(worst, accuracy);
}

TEST(StageSolver, TwoSectionLadderMatchesClosedForm) {
  double worst = 0;
  std::vector<Ladder> ladders = {{500, 30e-15, 1500, 50e-15}, {100, 5e-15, 2000, 100e-15},
                                 {2000, 100e-15, 100, 1e-15}, {1000, 20e-15, 1000, 20e-15}};
  for (const Ladder& ladder : ladders) {
    Circuit circuit = twoSections(ladder);
    Result result = simulate(circuit, {0, {swing(0), swing(1)}, {}});
    char name[100];
    for (int node = 0; node < 2; ++node) {
      auto wave = [&](double t) { return ladder.at(node, t - edge); };
      std::snprintf(name, sizeof name, "ladder %g/%g ohm %g/%g fF node %d (%d steps)", ladder.r1, ladder.r2,
                    ladder.c1 * 1e15, ladder.c2 * 1e15, node, result.steps);
      worst = std::max(worst, compare(name, timing(result.crossings[node], edge), closedTiming(wave, true, edge, 5e-9)));
    }
  }
  std::printf("stage: two-section ladder worst error %.2e\n", worst);
  EXPECT_LT(worst, accuracy);
}

TEST(StageSolver, OnePoleRampMatchesClosedForm) {
  // A 2 ns ramp from vdd to 0 behind 2 kohm into 100 fF
  double ohms = 2000, farads = 100e-15, ramp = 2e-9, tau = ohms * farads;
  Circuit circuit(network(1, {}, {{0, farads}}));
  circuit.addSource(std::make_shared<NortonSource>(0, ohms, PiecewiseLinear({edge, edge + ramp}, {vdd, 0})));
  Result result = simulate(circuit, {vdd, {swing(0, false)}, {}});

  auto fall = [&](double t) {
    double s = t - edge;
    if (s <= 0) return vdd;
    double lag = vdd / ramp * (std::min(s, ramp) - tau * (1 - std::exp(-std::min(s, ramp) / tau)));
    if (s <= ramp) return vdd - lag;
    return (vdd - lag) * std::exp(-(s - ramp) / tau);
  };
  Timing expected = closedTiming(fall, false, edge, 10e-9);
  expected.delay -= ramp / 2;
  Timing found = timing(result.crossings[0], edge + ramp / 2);
  EXPECT_LT(compare("one pole, 2 ns falling ramp", found, expected), accuracy);

  // Steps grow to the maximum step along the ramp and never past it
  double longest = 0;
  for (size_t i = 1; i < result.times.size(); ++i) longest = std::max(longest, result.times[i] - result.times[i - 1]);
  std::printf("stage: longest step %.4f ps in %d steps\n", longest * 1e12, result.steps);
  EXPECT_LE(longest, Settings().maximumStep * (1 + 1e-9));
  EXPECT_GE(longest, Settings().maximumStep * (1 - 1e-9));
}

TEST(StageSolver, StepCountOneShortFails) {
  Ladder ladder{500, 30e-15, 1500, 50e-15};
  Circuit circuit = twoSections(ladder);
  stage::StageRun run{0, {swing(1)}, {}};
  Result needed = simulate(circuit, run);
  std::cout << "stage: the ladder needs " << needed.steps << " steps\n";

  Settings settings;
  settings.maximumSteps = needed.steps;
  Result exact = simulate(circuit, run, settings);
  EXPECT_EQ(exact.steps, needed.steps);
  EXPECT_EQ(exact.crossings, needed.crossings);

  settings.maximumSteps = needed.steps - 1;
  std::string message = errorOf([&] { simulate(circuit, run, settings); });
  std::cout << "stage: one step short: " << message << "\n";
  EXPECT_NE(message.find("within " + std::to_string(needed.steps - 1) + " steps"), std::string::npos) << message;
}

TEST(StageSolver, LoopOfResistorsMatchesMergedLadder) {
  // Two paths from node 0 to node 3 through nodes 1 and 2, which hold no capacitance
  double ra = 400, rb = 800, rc = 1000, rd = 1400;
  double merged = (ra + rb) * (rc + rd) / (ra + rb + rc + rd);
  Ladder ladder{300, 20e-15, merged, 40e-15};
  Circuit circuit(network(4, {{0, 1, ra}, {1, 3, rb}, {0, 2, rc}, {2, 3, rd}}, {{0, 20e-15}, {3, 40e-15}}));
  circuit.addSource(voltageStep(0, ladder.r1, edge, 0, vdd));
  Result result = simulate(circuit, {0, {swing(0), swing(3)}, {0, 1, 2, 3}});

  double worst = 0;
  for (int k = 0; k < 2; ++k) {
    auto wave = [&](double t) { return ladder.at(k, t - edge); };
    worst = std::max(worst, compare(k == 0 ? "loop, node 0" : "loop, node 3", timing(result.crossings[k], edge),
                                    closedTiming(wave, true, edge, 5e-9)));
  }
  EXPECT_LT(worst, accuracy);

  // Nodes 1 and 2 divide the difference between 0 and 3 at every point
  double divided = 0;
  const auto& v = result.waveforms;
  for (size_t i = 0; i < result.times.size(); ++i) {
    divided = std::max(divided, std::abs(v[1][i] - (v[0][i] - (v[0][i] - v[3][i]) * ra / (ra + rb))));
    divided = std::max(divided, std::abs(v[2][i] - (v[0][i] - (v[0][i] - v[3][i]) * rc / (rc + rd))));
  }
  std::printf("stage: loop, worst divider error %.2e V\n", divided);
  EXPECT_LT(divided, 1e-9);
}

TEST(StageSolver, NetWithoutPathToGroundKeepsItsCharge) {
  // A current step into the loop with nothing but capacitors to ground
  double ra = 400, rb = 800, rc = 1000, rd = 1400, c0 = 20e-15, c3 = 40e-15, amps = 100e-6;
  double merged = (ra + rb) * (rc + rd) / (ra + rb + rc + rd);
  Circuit circuit(network(4, {{0, 1, ra}, {1, 3, rb}, {0, 2, rc}, {2, 3, rd}}, {{0, c0}, {3, c3}}));
  circuit.addSource(std::make_shared<CurrentStep>(0, edge, amps));
  Result result = simulate(circuit, {0, {{3, true, {1.5}}}, {0, 1, 2, 3}});

  // Charge on the capacitors against the charge put in
  double worstCharge = 0;
  for (size_t i = 0; i < result.times.size(); ++i) {
    double charge = c0 * result.waveforms[0][i] + c3 * result.waveforms[3][i];
    double put = amps * std::max(0.0, result.times[i] - edge);
    worstCharge = std::max(worstCharge, std::abs(charge - put));
  }

  // Once settled, the far node lags by the current that its own capacitor takes, through the merged resistor
  double lag = result.waveforms[0].back() - result.waveforms[3].back();
  double expectedLag = amps * c3 / (c0 + c3) * merged;
  std::printf("stage: floating loop, worst charge error %.2e C, lag %.6f V (hand %.6f V) at %.1f ps\n", worstCharge,
              lag, expectedLag, result.times.back() * 1e12);
  EXPECT_LT(worstCharge, 1e-20);
  EXPECT_NEAR(lag, expectedLag, 1e-6);

  // The far node reaches 1.5 V once the charge of both capacitors at 1.5 V, and of node 0's lead, has gone in
  double expected = edge + ((c0 + c3) * 1.5 + c0 * expectedLag) / amps;
  std::printf("stage: floating loop, far node at 1.5 V at %.4f ps (hand %.4f ps)\n", result.crossings[0][0] * 1e12,
              expected * 1e12);
  EXPECT_NEAR(result.crossings[0][0], expected, 1e-15);
}

TEST(StageSolver, WatchesCrossingInEitherOrderAreBothReported) {
  // Two separate falling nodes, 1 ps and 100 ps, the faster one first and then second
  for (bool firstFaster : {true, false}) {
    std::pair<double, double> fast{100, 10e-15}, slow{2000, 50e-15};
    auto [r0, c0] = firstFaster ? fast : slow;
    auto [r1, c1] = firstFaster ? slow : fast;
    Circuit circuit(network(2, {}, {{0, c0}, {1, c1}}));
    circuit.addSource(voltageStep(0, r0, edge, vdd, 0));
    circuit.addSource(voltageStep(1, r1, edge, vdd, 0));
    Result result = simulate(circuit, {vdd, {swing(0, false), swing(1, false)}, {}});

    ASSERT_EQ(result.crossings.size(), 2u);
    double worst = 0, lastCrossing = 0;
    for (int node = 0; node < 2; ++node) {
      ASSERT_EQ(result.crossings[node].size(), 3u);
      double tau = node == 0 ? r0 * c0 : r1 * c1;
      worst = std::max(worst, compare("node " + std::to_string(node) + (firstFaster ? ", node 0 faster" : ", node 1 faster"),
                                      timing(result.crossings[node], edge), {tau * std::log(2.0), tau * std::log(4.0)}));
      lastCrossing = std::max(lastCrossing, result.crossings[node][2]);
    }
    EXPECT_LT(worst, accuracy);
    EXPECT_EQ(result.crossings[0][2] < result.crossings[1][2], firstFaster);

    // The run stops in the step of the later node's last crossing
    size_t count = result.times.size();
    EXPECT_GE(result.times[count - 1], lastCrossing);
    EXPECT_LT(result.times[count - 2], lastCrossing);
  }
}

TEST(StageSolver, PiecewiseLinearPointsAreHit) {
  // Current into a lone capacitor, whose voltage is the charge put in over its capacitance
  std::vector<double> times = {10e-12, 23.7e-12, 41.3e-12, 77.7e-12, 140e-12}, amps = {0, 200e-6, 50e-6, 10e-6, 30e-6};
  double farads = 5e-15;
  auto charge = [&](double t) {
    double sum = 0;
    for (size_t i = 1; i < times.size(); ++i) {
      double to = std::clamp(t, times[i - 1], times[i]), share = (to - times[i - 1]) / (times[i] - times[i - 1]);
      double at = amps[i - 1] + share * (amps[i] - amps[i - 1]);
      sum += 0.5 * (amps[i - 1] + at) * (to - times[i - 1]);
    }
    return sum + amps.back() * std::max(0.0, t - times.back());
  };

  Circuit circuit(network(1, {}, {{0, farads}}));
  circuit.addSource(std::make_shared<PiecewiseLinearCurrent>(0, times, amps));
  std::vector<double> levels = {0.3, 0.6, 0.9, 1.2};
  Result result = simulate(circuit, {0, {{0, true, levels}}, {0}});
  std::cout << "stage: piecewise-linear current in " << result.steps << " steps to " << result.times.back() * 1e12
            << " ps\n";

  // Backward Euler restarts after each point leave an error within the step tolerance
  double worst = 0;
  for (double time : times) {
    auto hit = std::find(result.times.begin(), result.times.end(), time);
    ASSERT_NE(hit, result.times.end()) << "missed " << time;
    double volts = result.waveforms[0][hit - result.times.begin()];
    worst = std::max(worst, std::abs(volts - charge(time) / farads));
  }
  std::printf("stage: every point hit, worst voltage error there %.2e V\n", worst);
  EXPECT_LT(worst, 1e-5);
  for (size_t k = 0; k < levels.size(); ++k) {
    double expected = solveCrossing([&](double t) { return charge(t) / farads; }, levels[k], true, 0, 1e-9);
    std::printf("stage: %.1f V at %.4f ps (closed form %.4f ps)\n", levels[k], result.crossings[0][k] * 1e12,
                expected * 1e12);
    EXPECT_NEAR(result.crossings[0][k], expected, 1e-16);
  }
}

TEST(StageSolver, BreakpointsOfTwoSourcesMergeInEitherOrder) {
  std::vector<double> early = {12e-12, 30e-12, 61e-12}, late = {20e-12, 30e-12, 45e-12};
  std::vector<double> amps = {0, 400e-6, 0};
  std::vector<std::vector<double>> runs;
  for (bool earlyFirst : {true, false}) {
    Circuit circuit(network(2, {{0, 1, 1000}}, {{0, 10e-15}, {1, 10e-15}}));
    auto first = std::make_shared<PiecewiseLinearCurrent>(0, early, amps);
    auto second = std::make_shared<PiecewiseLinearCurrent>(1, late, amps);
    circuit.addSource(earlyFirst ? first : second);
    circuit.addSource(earlyFirst ? second : first);
    Result result = simulate(circuit, {0, {{1, true, {0.7}}}, {}});
    for (double time : {12e-12, 20e-12, 30e-12, 45e-12})
      EXPECT_NE(std::find(result.times.begin(), result.times.end(), time), result.times.end()) << time;
    runs.push_back(result.times);
  }
  std::cout << "stage: both orders take " << runs[0].size() - 1 << " and " << runs[1].size() - 1 << " steps\n";
  EXPECT_EQ(runs[0], runs[1]);
}

TEST(StageSolver, CurrentStepAndRampChargeACapacitor) {
  // A 40 uA step at 20 ps and a 60 uA ramp over 100 ps from 30 ps, into 10 fF
  double farads = 10e-15;
  Circuit circuit(network(1, {}, {{0, farads}}));
  circuit.addSource(std::make_shared<CurrentStep>(0, 20e-12, 40e-6));
  circuit.addSource(std::make_shared<CurrentRamp>(0, 30e-12, 100e-12, 60e-6));
  std::vector<double> levels = {0.1, 0.4, 1.0};
  Result result = simulate(circuit, {0, {{0, true, levels}}, {}});

  auto volts = [&](double t) {
    double step = 40e-6 * std::max(0.0, t - 20e-12);
    double s = std::clamp(t - 30e-12, 0.0, 100e-12);
    double ramp = 0.5 * 60e-6 * s * s / 100e-12 + 60e-6 * std::max(0.0, t - 130e-12);
    return (step + ramp) / farads;
  };
  for (size_t k = 0; k < levels.size(); ++k) {
    double expected = solveCrossing(volts, levels[k], true, 0, 1e-9);
    std::printf("stage: step and ramp reach %.1f V at %.4f ps (closed form %.4f ps)\n", levels[k],
                result.crossings[0][k] * 1e12, expected * 1e12);
    EXPECT_NEAR(result.crossings[0][k], expected, 1e-16);
  }
}

TEST(StageSolver, NewtonSourceMatchesClosedForm) {
  // C dv/dt = k (vdd - v)^2 gives t = C / k * (1 / (vdd - v) - 1 / vdd); 50% at C / (k vdd) = 50 ps
  double farads = 20e-15, k = farads / (vdd * 50e-12);
  Circuit circuit(network(1, {}, {{0, farads}}));
  circuit.addSource(std::make_shared<SquareLawSource>(0, k, edge));
  Result result = simulate(circuit, {0, {swing(0)}, {}});

  auto at = [&](double share) { return farads / k * (1 / (vdd * (1 - share)) - 1 / vdd); };
  Timing expected{at(0.5), at(0.8) - at(0.2)};
  std::printf("stage: square law, %d steps, at most %d Newton iterations\n", result.steps, result.mostIterations);
  EXPECT_LT(compare("square law", timing(result.crossings[0], edge), expected), accuracy);
  EXPECT_GE(result.mostIterations, 2);
}

TEST(StageSolver, NewtonIterationCapOneShortFails) {
  double farads = 20e-15, k = farads / (vdd * 50e-12);
  Circuit circuit(network(1, {}, {{0, farads}}));
  circuit.addSource(std::make_shared<SquareLawSource>(0, k, edge));
  stage::StageRun run{0, {swing(0)}, {}};
  Settings settings;
  settings.stepCuts = 0;
  Result needed = simulate(circuit, run, settings);

  settings.newtonIterations = needed.mostIterations;
  EXPECT_EQ(simulate(circuit, run, settings).crossings, needed.crossings);
  settings.newtonIterations = needed.mostIterations - 1;
  std::string message = errorOf([&] { simulate(circuit, run, settings); });
  std::cout << "stage: " << needed.mostIterations << " iterations pass, one fewer: " << message << "\n";
  EXPECT_NE(message.find("Newton did not converge after 0 step cuts"), std::string::npos) << message;
}

TEST(StageSolver, StepCutCountOneShortFails) {
  // Two Newton iterations are too few for a 10 ps first step of the square law, which must be cut
  double farads = 20e-15, k = farads / (vdd * 50e-12);
  Circuit circuit(network(1, {}, {{0, farads}}));
  circuit.addSource(std::make_shared<SquareLawSource>(0, k, edge));
  stage::StageRun run{0, {swing(0)}, {}};
  Settings settings;
  settings.newtonIterations = 2;
  settings.restartStep = 10e-12;
  Result needed = simulate(circuit, run, settings);
  std::cout << "stage: with 2 Newton iterations a step needs " << needed.mostCuts << " cuts\n";
  ASSERT_GE(needed.mostCuts, 1);

  settings.stepCuts = needed.mostCuts;
  EXPECT_EQ(simulate(circuit, run, settings).crossings, needed.crossings);
  settings.stepCuts = needed.mostCuts - 1;
  std::string message = errorOf([&] { simulate(circuit, run, settings); });
  EXPECT_NE(message.find("after " + std::to_string(needed.mostCuts - 1) + " step cuts"), std::string::npos) << message;
}

TEST(StageSolver, NewtonWithoutSolutionFails) {
  Circuit circuit(network(1, {}, {{0, 10e-15}}));
  circuit.addSource(std::make_shared<ReversingSource>(0, 1e-3, 0.9));
  Settings settings;
  settings.stepCuts = 1;
  std::string message = errorOf([&] { simulate(circuit, {0.9, {{0, true, {1.0}}}, {}}, settings); });
  std::cout << "stage: reversing source: " << message << "\n";
  EXPECT_NE(message.find("Newton did not converge after 1 step cuts"), std::string::npos) << message;
}

TEST(StageSolver, SwitchedCapacitanceMatchesClosedFormInEitherOrder) {
  // Two receivers behind their own resistors whose thresholds fall 20 fs apart, each first in turn
  double ohms = 1000, wire = 5e-15, c1 = 10e-15, c2 = 25e-15, threshold = 0.5 * vdd;
  for (bool firstEarlier : {true, false}) {
    double shift = 20e-15 / (ohms * std::log(2.0));
    double first = firstEarlier ? c1 : c1 + shift, second = firstEarlier ? c1 + shift : c1;
    Circuit circuit(network(2, {}, {{0, wire}, {1, wire}}));
    auto receiver0 = std::make_shared<SwitchedCapacitor>(0, first, c2, threshold);
    auto receiver1 = std::make_shared<SwitchedCapacitor>(1, second, c2, threshold);
    circuit.addSource(voltageStep(0, ohms, edge, 0, vdd));
    circuit.addSource(voltageStep(1, ohms, edge, 0, vdd));
    circuit.addSource(firstEarlier ? receiver1 : receiver0);
    circuit.addSource(firstEarlier ? receiver0 : receiver1);
    Result result = simulate(circuit, {0, {swing(0), swing(1)}, {}});

    double worst = 0;
    for (int node = 0; node < 2; ++node) {
      double before = ohms * (wire + (node == 0 ? first : second)), after = ohms * (wire + c2);
      double switchAt = edge + before * std::log(2.0);
      auto wave = [&](double t) {
        if (t <= edge) return 0.0;
        if (t <= switchAt) return vdd * (1 - std::exp(-(t - edge) / before));
        return vdd - (vdd - threshold) * std::exp(-(t - switchAt) / after);
      };
      auto& receiver = node == 0 ? receiver0 : receiver1;
      ASSERT_TRUE(receiver->latchTime);
      std::printf("stage: node %d switched at %.4f ps (closed form %.4f ps)\n", node, *receiver->latchTime * 1e12,
                  switchAt * 1e12);
      EXPECT_NEAR(*receiver->latchTime, switchAt, 2e-15);
      worst = std::max(worst, compare("switched node " + std::to_string(node), timing(result.crossings[node], edge),
                                      closedTiming(wave, true, edge, 5e-9)));
    }
    EXPECT_LT(worst, accuracy);
    EXPECT_EQ(*receiver0->latchTime < *receiver1->latchTime, firstEarlier);

    // The later switch was found in a step that held the earlier one as well
    auto& earlier = firstEarlier ? receiver0 : receiver1;
    auto& later = firstEarlier ? receiver1 : receiver0;
    std::printf("stage: the later switch was first found in a step from %.4f ps\n", later->earliestStart * 1e12);
    EXPECT_LT(later->earliestStart, *earlier->latchTime);
  }
}

TEST(StageSolver, SwitchRetryCountOneShortFails) {
  Circuit circuit(network(1, {}, {{0, 5e-15}}));
  circuit.addSource(voltageStep(0, 1000, edge, 0, vdd));
  circuit.addSource(std::make_shared<SwitchedCapacitor>(0, 10e-15, 25e-15, 0.5 * vdd));
  stage::StageRun run{0, {swing(0)}, {}};
  Result needed = simulate(circuit, run);
  std::cout << "stage: the switch takes " << needed.mostRetries << " retries\n";
  ASSERT_GE(needed.mostRetries, 1);

  Settings settings;
  settings.switchRetries = needed.mostRetries;
  EXPECT_EQ(simulate(circuit, run, settings).crossings, needed.crossings);
  settings.switchRetries = needed.mostRetries - 1;
  std::string message = errorOf([&] { simulate(circuit, run, settings); });
  EXPECT_NE(message.find("not reached after " + std::to_string(needed.mostRetries - 1) + " retries"),
            std::string::npos)
      << message;
}

TEST(StageSolver, MinimumStepTooLongForTheToleranceFails) {
  Circuit circuit = onePole(1000, 10e-15);
  stage::StageRun run{0, {swing(0)}, {}};
  Settings settings;
  settings.minimumStep = settings.restartStep = 1e-12;
  std::string message = errorOf([&] { simulate(circuit, run, settings); });
  std::cout << "stage: a 1 ps minimum step on a 10 ps pole: " << message << "\n";
  EXPECT_NE(message.find("at the minimum step"), std::string::npos) << message;
}

TEST(StageSolver, GarbledInputFails) {
  std::cout << "stage: garbled nets, sources, watches and settings\n";
  auto fails = [](const std::function<void()>& action, const std::string& part) {
    std::string message = errorOf(action);
    EXPECT_NE(message.find(part), std::string::npos) << "'" << message << "' lacks '" << part << "'";
  };

  // Nodes out of range
  fails([] { Circuit(network(2, {{0, 2, 100}}, {})); }, "names node 2, past its 2 nodes");
  fails([] { Circuit(network(2, {}, {{2, 1e-15}})); }, "names node 2");
  fails([] {
    auto net = network(2, {}, {{0, 1e-15}});
    net.pins.push_back({"u1:A", false, parasitics::PinDirection::input, "", 5});
    Circuit{net};
  }, "a pin");
  fails([] { Circuit(network(0, {}, {})); }, "has no nodes");
  fails([] { Circuit(network(2, {}, {})).addCapacitor(2, 1e-15); }, "an added capacitor");
  fails([] { Circuit(network(2, {}, {})).addSource(std::make_shared<CurrentStep>(3, 0, 1e-6)); }, "a source");
  fails([] {
    Circuit circuit = onePole(1000, 10e-15);
    simulate(circuit, {0, {swing(1)}, {}});
  }, "names node 1");
  fails([] {
    Circuit circuit = onePole(1000, 10e-15);
    simulate(circuit, {0, {swing(0)}, {1}});
  }, "a kept node 1");

  // Resistance and capacitance
  fails([] { Circuit(network(2, {{0, 1, 0}}, {})); }, "positive resistance");
  fails([] { Circuit(network(2, {{0, 1, -5}}, {})); }, "positive resistance");
  fails([] { Circuit(network(2, {{0, 1, NAN}}, {})); }, "positive resistance");
  fails([] { Circuit(network(1, {}, {{0, -1e-15}})); }, "negative capacitance");
  fails([] { Circuit(network(1, {}, {})).addCapacitor(0, 0); }, "positive capacitance");
  fails([] { Circuit(network(1, {}, {})).addCapacitor(0, -1e-15); }, "positive capacitance");
  fails([] { NortonSource(0, 0, PiecewiseLinear({0}, {1})); }, "positive resistance");
  fails([] {
    Circuit circuit(network(3, {{0, 1, 100}}, {{0, 1e-15}, {2, 0}}));
    simulate(circuit, {0, {swing(0)}, {}});
  }, "n1:3 of net n1 lies in a part of the net without capacitance");

  // Tables
  fails([] { PiecewiseLinear({}, {}); }, "at least one");
  fails([] { PiecewiseLinear({0, 1e-12}, {0}); }, "as many values");
  fails([] { PiecewiseLinear({2e-12, 1e-12}, {0, 1}); }, "go back at point 1");
  fails([] { PiecewiseLinear({1e-12, 1e-12, 1e-12}, {0, 1, 2}); }, "three piecewise-linear points");
  fails([] { PiecewiseLinear({0, INFINITY}, {0, 1}); }, "not a number");
  fails([] { CurrentRamp(0, 0, 0, 1e-6); }, "positive duration");

  // Watches
  Circuit circuit = onePole(1000, 10e-15);
  fails([&] { simulate(circuit, {0, {}, {}}); }, "at least one watched node");
  fails([&] { simulate(circuit, {0, {{0, true, {}}}, {}}); }, "has no levels");
  fails([&] { simulate(circuit, {0, {{0, true, {0.9, 0.36}}}, {}}); }, "behind");
  fails([&] { simulate(circuit, {0, {{0, false, {0.36, 0.9}}}, {}}); }, "behind");
  fails([&] { simulate(circuit, {1.0, {swing(0)}, {}}); }, "behind the initial voltage");

  // Settings, each just past its limit
  auto setting = [&](std::function<void(Settings&)> change, const std::string& part) {
    Settings settings;
    change(settings);
    fails([&] { simulate(circuit, {0, {swing(0)}, {}}, settings); }, part);
  };
  setting([](Settings& s) { s.maximumSteps = 0; }, "maximum step count must be positive");
  setting([](Settings& s) { s.maximumSteps = -1; }, "maximum step count must be positive");
  setting([](Settings& s) { s.relativeTolerance = 0; }, "tolerances");
  setting([](Settings& s) { s.absoluteTolerance = -1e-6; }, "tolerances");
  setting([](Settings& s) { s.minimumStep = 0; }, "positive");
  setting([](Settings& s) { s.maximumStep = s.restartStep * 0.5; }, "between the minimum and the maximum");
  setting([](Settings& s) { s.minimumStep = s.restartStep * 2; }, "between the minimum and the maximum");
  setting([](Settings& s) { s.newtonIterations = 0; }, "at least one iteration");
  setting([](Settings& s) { s.stepCuts = -1; }, "must not be negative");
  setting([](Settings& s) { s.switchRetries = -1; }, "must not be negative");
}
