// Measurement and table tests
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>

#include "characterise/measure.h"
#include "common/error.h"

using namespace vorcc;
using namespace vorcc::characterise;

namespace {

// A ramp from 0 to 1.8 V between 1 ns and 2 ns, sampled every 0.1 ns
void ramp(std::vector<double>& time, std::vector<double>& volts, bool rising) {
  for (int i = 0; i <= 30; ++i) {
    double t = i * 0.1e-9;
    double share = std::clamp((t - 1e-9) / 1e-9, 0.0, 1.0);
    time.push_back(t);
    volts.push_back(1.8 * (rising ? share : 1 - share));
  }
}

}

TEST(Crossing, JustPastEachThreshold) {
  std::vector<double> time, volts;
  ramp(time, volts, true);
  std::cout << "crossing: 20%, 50% and 80% of a 1 ns ramp\n";
  EXPECT_NEAR(crossing(time, volts, 0.36, true), 1.2e-9, 1e-15);
  EXPECT_NEAR(crossing(time, volts, 0.9, true), 1.5e-9, 1e-15);
  EXPECT_NEAR(crossing(time, volts, 1.44, true), 1.8e-9, 1e-15);

  // A signal that stops 1 mV short of a threshold never crosses it, and one 1 mV past does
  std::vector<double> shortTime = {0, 1e-9}, shortVolts = {0, 1.439};
  EXPECT_THROW(crossing(shortTime, shortVolts, 1.44, true), Error);
  std::vector<double> pastVolts = {0, 1.441};
  EXPECT_NO_THROW(crossing(shortTime, pastVolts, 1.44, true));
}

TEST(Crossing, WrongDirectionAndNoCrossingFail) {
  std::vector<double> time, volts;
  ramp(time, volts, true);
  std::cout << "crossing: a rising ramp has no falling crossing\n";
  EXPECT_THROW(crossing(time, volts, 0.9, false), Error);
  EXPECT_THROW(crossing(time, volts, 2.0, true), Error);
  EXPECT_THROW(crossing(time, volts, 0.9, true, 2.5e-9), Error);
  std::vector<double> one = {0};
  EXPECT_THROW(crossing(one, one, 0.5, true), Error);
}

TEST(Crossing, EdgeDelayAndSlewFromThresholds) {
  std::vector<double> time, input, output;
  ramp(time, input, true);
  std::vector<double> shifted;
  for (double t : time) {
    double share = std::clamp((t - 1.2e-9) / 1e-9, 0.0, 1.0);
    output.push_back(1.8 * (1 - share));
  }
  Thresholds thresholds;
  std::cout << "edge: output falls 0.2 ns after a rising input\n";
  EdgeTiming timing = measureEdge(time, input, output, true, false, 1.8, thresholds, 0);
  EXPECT_NEAR(timing.delay, 0.2e-9, 1e-15);
  EXPECT_NEAR(timing.transition, 0.6e-9, 1e-15);
  thresholds.slewDerate = 0.5;
  EXPECT_NEAR(measureEdge(time, input, output, true, false, 1.8, thresholds, 0).transition, 1.2e-9, 1e-15);
  EXPECT_THROW(measureEdge(time, input, output, true, true, 1.8, thresholds, 0), Error);
}

TEST(Slowest, UnequalValuesInBothOrders) {
  std::cout << "slowest: picks the larger delay whichever comes first\n";
  EXPECT_EQ(slowest({0.10, 0.12}), 1u);
  EXPECT_EQ(slowest({0.12, 0.10}), 0u);
  EXPECT_EQ(slowest({0.1, 0.3, 0.2}), 1u);
  EXPECT_THROW(slowest({}), Error);
  EXPECT_THROW(slowest({0.1, std::nan("")}), Error);
}

TEST(Settle, SecondOutputJustInsideAndPastEitherRail) {
  std::cout << "settle: a second output 0.49% and 0.51% of VDD from each rail\n";
  const double vdd = 1.8, share = 0.005;
  EXPECT_TRUE(atRail({0.9, 0.0049 * vdd}, vdd, share));
  EXPECT_FALSE(atRail({0.9, 0.0051 * vdd}, vdd, share));
  EXPECT_TRUE(atRail({0.9, vdd * (1 - 0.0049)}, vdd, share));
  EXPECT_FALSE(atRail({0.9, vdd * (1 - 0.0051)}, vdd, share));
  EXPECT_FALSE(atRail({0.0, 0.9}, vdd, share));
  EXPECT_THROW(atRail({}, vdd, share), Error);
  EXPECT_THROW(atRail({0.0, std::nan("")}, vdd, share), Error);
}

TEST(Slowest, TiedSlewsJustInsideAndPastTheTie) {
  std::cout << "tied slews: states 2.4% and 2.6% below the slowest delay, either order\n";
  std::vector<std::pair<double, double>> inside = {{1.0, 0.30}, {0.976, 0.40}};
  std::vector<std::pair<double, double>> outside = {{1.0, 0.30}, {0.974, 0.40}};
  EXPECT_EQ(tiedSlews(inside, 0.025, 0.001), (std::pair<double, double>{0.30, 0.40}));
  EXPECT_EQ(tiedSlews({inside[1], inside[0]}, 0.025, 0.001), (std::pair<double, double>{0.30, 0.40}));
  EXPECT_EQ(tiedSlews(outside, 0.025, 0.001), (std::pair<double, double>{0.30, 0.30}));
  EXPECT_EQ(tiedSlews({outside[1], outside[0]}, 0.025, 0.001), (std::pair<double, double>{0.30, 0.30}));

  // A faster state with the larger slew, and the 1 ps floor on short delays
  EXPECT_EQ(tiedSlews({{0.010, 0.02}, {0.00901, 0.05}}, 0.025, 0.001), (std::pair<double, double>{0.02, 0.05}));
  EXPECT_EQ(tiedSlews({{0.010, 0.02}, {0.00899, 0.05}}, 0.025, 0.001), (std::pair<double, double>{0.02, 0.02}));
  EXPECT_THROW(tiedSlews({}, 0.025, 0.001), Error);
  EXPECT_THROW(tiedSlews({{1.0, std::nan("")}}, 0.025, 0.001), Error);
}

TEST(Slowest, OutsideOfBoundJustPastEachEnd) {
  std::cout << "range check: inside, and 2.4% and 2.6% past each end of [0.2, 0.3] ns\n";
  EXPECT_DOUBLE_EQ(outsideOfBound(0.25, 0.2, 0.3, 0.025, 0.001), 0.0);
  EXPECT_LT(outsideOfBound(0.3 * 1.024, 0.2, 0.3, 0.025, 0.001), 1.0);
  EXPECT_GT(outsideOfBound(0.3 * 1.026, 0.2, 0.3, 0.025, 0.001), 1.0);
  EXPECT_LT(outsideOfBound(0.2 * 0.976, 0.2, 0.3, 0.025, 0.001), 1.0);
  EXPECT_GT(outsideOfBound(0.2 * 0.974, 0.2, 0.3, 0.025, 0.001), 1.0);
  EXPECT_THROW(outsideOfBound(0.25, 0.3, 0.2, 0.025, 0.001), Error);
  EXPECT_THROW(outsideOfBound(std::nan(""), 0.2, 0.3, 0.025, 0.001), Error);
}

TEST(Refinement, JustPastTwoAndAHalfPercent) {
  std::cout << "refinement: 2.5% of 1 ns is 25 ps, above the 1 ps floor\n";
  EXPECT_LE(outsideOfBound(1.0249, 1.0, 1.0, 0.025, 0.001), 1.0);
  EXPECT_GT(outsideOfBound(1.0251, 1.0, 1.0, 0.025, 0.001), 1.0);
  EXPECT_GT(outsideOfBound(0.9749, 1.0, 1.0, 0.025, 0.001), 1.0);
}

TEST(Refinement, JustPastOnePicosecond) {
  std::cout << "refinement: at 20 ps the 1 ps floor governs\n";
  EXPECT_LE(outsideOfBound(0.0209, 0.020, 0.020, 0.025, 0.001), 1.0);
  EXPECT_GT(outsideOfBound(0.0211, 0.020, 0.020, 0.025, 0.001), 1.0);
  EXPECT_GT(outsideOfBound(0.0189, 0.020, 0.020, 0.025, 0.001), 1.0);
  EXPECT_THROW(outsideOfBound(std::nan(""), 0.02, 0.02, 0.025, 0.001), Error);
}

TEST(Integrate, ChargeOfAConstantCurrent) {
  std::vector<double> time = {0, 1e-9, 2e-9, 3e-9}, current = {1e-3, 1e-3, 1e-3, 1e-3};
  std::cout << "integrate: 1 mA over 1.5 ns is 1.5 pC\n";
  EXPECT_NEAR(integrate(time, current, 0.5e-9, 2e-9), 1.5e-12, 1e-20);
  EXPECT_THROW(integrate(time, current, 2e-9, 1e-9), Error);
  EXPECT_THROW(integrate(time, current, 0, 4e-9), Error);
}

TEST(OutputVector, ChargeJustPastOnePercentFails) {
  std::cout << "vector: a charge 1.01% off C*V fails, 0.99% passes\n";
  EXPECT_NO_THROW(checkCharge(1.0099e-15, 1e-15, 0.01, "case"));
  EXPECT_THROW(checkCharge(1.0101e-15, 1e-15, 0.01, "case"), Error);
  EXPECT_THROW(checkCharge(0.9899e-15, 1e-15, 0.01, "case"), Error);
  EXPECT_THROW(checkCharge(-1e-15, 1e-15, 0.01, "case"), Error);
  EXPECT_THROW(checkCharge(std::nan(""), 1e-15, 0.01, "case"), Error);
}

TEST(OutputVector, MissingOrGarbledTimePointFails) {
  std::cout << "vector: repeated, falling or non-finite time and a missing current fail\n";
  CurrentVector good{{0, 1e-10, 2e-10}, {0, 1e-3, 0}};
  EXPECT_NEAR(vectorCharge(good), 1e-13, 1e-25);
  CurrentVector repeated{{0, 1e-10, 1e-10}, {0, 1e-3, 0}};
  EXPECT_THROW(vectorCharge(repeated), Error);
  CurrentVector falling{{0, 2e-10, 1e-10}, {0, 1e-3, 0}};
  EXPECT_THROW(vectorCharge(falling), Error);
  CurrentVector garbled{{0, std::nan(""), 2e-10}, {0, 1e-3, 0}};
  EXPECT_THROW(vectorCharge(garbled), Error);
  CurrentVector missing{{0, 1e-10, 2e-10}, {0, 1e-3}};
  EXPECT_THROW(vectorCharge(missing), Error);
}

TEST(OutputVector, ResamplingKeepsEndsPeakAndCharge) {
  // A skewed pulse sampled every picosecond
  std::vector<double> time, current;
  for (int i = 0; i <= 2000; ++i) {
    double t = i * 1e-12;
    time.push_back(t);
    double x = (t - 0.2e-9) / 0.1e-9;
    current.push_back(x > 0 ? 1e-3 * x * std::exp(1 - x) : 0.0);
  }
  std::cout << "vector: 2001 samples down to 20\n";
  CurrentVector vector = resampleVector(time, current, 0.1e-9, 1.9e-9, 20);
  EXPECT_LE(vector.time.size(), 20u);
  EXPECT_NEAR(vector.time.front(), 0.1e-9, 1e-18);
  EXPECT_NEAR(vector.time.back(), 1.9e-9, 1e-18);
  // The peak's time is kept, and the fitted value there stays within 2% of it
  auto peak = std::max_element(vector.current.begin(), vector.current.end());
  EXPECT_NEAR(vector.time[peak - vector.current.begin()], 0.3e-9, 1e-15);
  EXPECT_NEAR(*peak, 1e-3, 2e-5);
  double full = integrate(time, current, 0.1e-9, 1.9e-9);
  EXPECT_NEAR(vectorCharge(vector), full, 1e-6 * full);
  EXPECT_THROW(resampleVector(time, current, 1e-9, 1e-9, 20), Error);
  EXPECT_THROW(resampleVector(time, current, 0, 1e-9, 2), Error);
}

TEST(OutputVector, SettleTimeJustInsideTheBand) {
  std::vector<double> time = {0, 1, 2, 3}, rising = {0, 1.0, 1.7905, 1.795};
  std::cout << "settle: the last entry into the 0.5% band\n";
  // 0.5% of 1.8 V is 9 mV, so the band starts at 1.791 V
  EXPECT_NEAR(settleTime(time, rising, true, 1.8, 0.005), 2 + (1.791 - 1.7905) / (1.795 - 1.7905), 1e-9);
  std::vector<double> outside = {0, 1.0, 1.79, 1.7909};
  EXPECT_THROW(settleTime(time, outside, true, 1.8, 0.005), Error);
  std::vector<double> falling = {1.8, 0.5, 0.0085, 0.002};
  EXPECT_NEAR(settleTime(time, falling, false, 1.8, 0.005), 1 + (0.5 - 0.009) / (0.5 - 0.0085), 1e-9);
}

namespace {

// An RC edge of 10 fF from 0.2 ns with a 0.3 ns time constant, sampled every picosecond
struct RcEdge {
  std::vector<double> time, output, current;
  double load = 10e-15, vdd = 1.8, start = 0.2e-9, tau = 0.3e-9;

  explicit RcEdge(bool rising) {
    for (int i = 0; i <= 3000; ++i) {
      double t = i * 1e-12, x = std::max(0.0, t - start);
      double share = 1 - std::exp(-x / tau);
      double slope = t > start ? vdd * std::exp(-x / tau) / tau : 0.0;
      time.push_back(t);
      output.push_back(rising ? vdd * share : vdd * (1 - share));
      current.push_back(rising ? load * slope : -load * slope);
    }
  }
};

}

TEST(OutputVector, LevelKnotsPutTheConsumerOnTheTransient) {
  for (bool rising : {true, false}) {
    RcEdge edge(rising);
    Thresholds thresholds;
    double reference = 0.15e-9;
    EdgeTiming timing = outputEdge(edge.time, edge.output, rising, edge.vdd, thresholds, 0.1e-9);
    timing.delay -= reference;
    std::cout << "shape rule: " << (rising ? "rise" : "fall") << ", delay " << timing.delay * 1e12 << " ps, slew "
              << timing.transition * 1e12 << " ps, six points\n";

    // Knots at the three levels, and nothing else beyond the ends and the peak
    auto knots = levelKnots(edge.time, edge.output, rising, edge.vdd, edge.load, thresholds, 0.1e-9);
    ASSERT_EQ(knots.size(), 3u);
    CurrentVector vector = resampleVector(edge.time, edge.current, 0.1e-9, 3e-9, 6, knots);
    ASSERT_EQ(vector.time.size(), 6u);

    // Each knot's charge is held exactly, and the whole charge too
    for (const auto& knot : knots) {
      CurrentVector part;
      for (size_t i = 0; i < vector.time.size() && vector.time[i] <= knot.time; ++i) {
        part.time.push_back(vector.time[i]);
        part.current.push_back(vector.current[i]);
      }
      EXPECT_NEAR(vectorCharge(part), knot.charge, 1e-9 * std::fabs(knot.charge));
    }
    double full = integrate(edge.time, edge.current, 0.1e-9, 3e-9);
    EXPECT_NEAR(vectorCharge(vector), full, 1e-9 * std::fabs(full));
    EXPECT_NO_THROW(checkVectorShape(vector, edge.load, edge.vdd, rising, thresholds, reference, timing, 0.01,
                                     0.5e-12, "good vector"));

    // Remove the interior sample at the delay level, which the rule needs
    CurrentVector thinned = vector;
    size_t middle = std::lower_bound(thinned.time.begin(), thinned.time.end(), knots[1].time) - thinned.time.begin();
    ASSERT_DOUBLE_EQ(thinned.time[middle], knots[1].time);
    thinned.time.erase(thinned.time.begin() + middle);
    thinned.current.erase(thinned.current.begin() + middle);
    EXPECT_THROW(checkVectorShape(thinned, edge.load, edge.vdd, rising, thresholds, reference, timing, 0.01, 0.5e-12,
                                  "thinned vector"),
                 Error);

    // Garble one sample
    CurrentVector garbled = vector;
    garbled.current[2] = std::nan("");
    EXPECT_THROW(checkVectorShape(garbled, edge.load, edge.vdd, rising, thresholds, reference, timing, 0.01, 0.5e-12,
                                  "garbled vector"),
                 Error);
  }
}

TEST(OutputVector, ShapeRuleJustPastEachLimit) {
  RcEdge edge(true);
  Thresholds thresholds;
  auto knots = levelKnots(edge.time, edge.output, true, edge.vdd, edge.load, thresholds, 0.1e-9);
  CurrentVector vector = resampleVector(edge.time, edge.current, 0.1e-9, 3e-9, 12, knots);
  EdgeTiming exact = outputEdge(edge.time, edge.output, true, edge.vdd, thresholds, 0.1e-9);
  double reference = 0.15e-9;
  exact.delay -= reference;
  auto check = [&](double delay, double slew, double referenceTime) {
    EdgeTiming timing = exact;
    timing.delay = delay;
    timing.transition = slew;
    checkVectorShape(vector, edge.load, edge.vdd, true, thresholds, referenceTime, timing, 0.01, 0.5e-12, "vector");
  };

  // A delay of about 258 ps takes the 1% bound
  std::cout << "shape rule: 1% of " << exact.delay * 1e12 << " ps and of " << exact.transition * 1e12 << " ps\n";
  EXPECT_NO_THROW(check(exact.delay * 1.0099, exact.transition, reference));
  EXPECT_THROW(check(exact.delay * 1.0102, exact.transition, reference), Error);
  EXPECT_NO_THROW(check(exact.delay, exact.transition * 0.9901, reference));
  EXPECT_THROW(check(exact.delay, exact.transition * 0.9899, reference), Error);

  // A delay of 20 ps takes the 0.5 ps floor
  double late = reference + exact.delay - 20e-12;
  std::cout << "shape rule: 0.5 ps on a 20 ps delay\n";
  EXPECT_NO_THROW(check(20e-12 + 0.49e-12, exact.transition, late));
  EXPECT_THROW(check(20e-12 + 0.51e-12, exact.transition, late), Error);
  EXPECT_THROW(check(20e-12 - 0.51e-12, exact.transition, late), Error);
}

TEST(OutputVector, UpperLevelOnlyInTheLastIntervalFails) {
  std::cout << "shape rule: a vector that passes 80% only in its last interval\n";
  Thresholds thresholds;
  CurrentVector vector{{0, 1e-9, 2e-9}, {0, 0.5e-3, 3e-3}};
  EdgeTiming timing{1e-9, 1e-9, 0};
  EXPECT_THROW(checkVectorShape(vector, 1e-12, 1.8, true, thresholds, 0, timing, 0.01, 0.5e-12, "late vector"),
               Error);
}

TEST(OutputVector, KnotsOutsideTheWindowOrTooManyFail) {
  RcEdge edge(true);
  std::cout << "resample: bad knots\n";
  EXPECT_THROW(resampleVector(edge.time, edge.current, 0.1e-9, 3e-9, 10, {{3.5e-9, 1e-15}}), Error);
  EXPECT_THROW(resampleVector(edge.time, edge.current, 0.1e-9, 3e-9, 10, {{std::nan(""), 1e-15}}), Error);
  EXPECT_THROW(resampleVector(edge.time, edge.current, 0.1e-9, 3e-9, 4, {{1e-9, 1e-15}, {2e-9, 2e-15}}), Error);
}

TEST(OutputVector, StartsWhereTheOutputComesBackFromItsDip) {
  Thresholds thresholds;
  for (bool rising : {true, false}) {
    // The output moves 60 mV the wrong way from 0.2 ns, comes back at 0.4 ns and switches after that
    std::vector<double> time, output;
    for (int i = 0; i <= 200; ++i) {
      double t = i * 10e-12, v;
      if (t < 0.2e-9)
        v = 0;
      else if (t < 0.4e-9)
        v = -0.06 * std::sin(M_PI * (t - 0.2e-9) / 0.2e-9);
      else
        v = 1.8 * (1 - std::exp(-(t - 0.4e-9) / 0.3e-9));
      time.push_back(t);
      output.push_back(rising ? v : 1.8 - v);
    }
    std::cout << "vector start: " << (rising ? "rise" : "fall") << " with a dip that ends at 0.4 ns\n";
    EXPECT_NEAR(vectorStart(time, output, rising, 1.8, thresholds, 0.1e-9), 0.4e-9, 1e-12);

    // Without the dip the vector starts where asked
    std::vector<double> plain = output;
    for (size_t i = 0; i < plain.size(); ++i)
      if (time[i] < 0.4e-9) plain[i] = rising ? 0 : 1.8;
    EXPECT_DOUBLE_EQ(vectorStart(time, plain, rising, 1.8, thresholds, 0.1e-9), 0.1e-9);
  }

  // An output that never switches has no start
  std::vector<double> time = {0, 1e-9, 2e-9}, flat = {0, 0, 0};
  EXPECT_THROW(vectorStart(time, flat, true, 1.8, thresholds, 0.1e-9), Error);
}

TEST(OutputVector, SmoothVectorStopsShortOfItsPointLimit) {
  RcEdge edge(true);
  Thresholds thresholds;
  auto knots = levelKnots(edge.time, edge.output, true, edge.vdd, edge.load, thresholds, 0.1e-9);
  CurrentVector full = resampleVector(edge.time, edge.current, 0.1e-9, 3e-9, 20, knots);
  CurrentVector sparse = resampleVector(edge.time, edge.current, 0.1e-9, 3e-9, 20, knots, 0.002);
  std::cout << "resample: " << full.time.size() << " points without an area share, " << sparse.time.size()
            << " with 0.2%\n";
  EXPECT_EQ(full.time.size(), 20u);
  EXPECT_LT(sparse.time.size(), full.time.size());
  EXPECT_GE(sparse.time.size(), 6u);
  EXPECT_NEAR(vectorCharge(sparse), vectorCharge(full), 1e-9 * std::fabs(vectorCharge(full)));
}
