// Measurement and table tests
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>

#include "characterise/measure.h"
#include "characterise/table.h"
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

TEST(Refinement, JustPastTwoAndAHalfPercent) {
  std::cout << "refinement: 2.5% of 1 ns is 25 ps, above the 1 ps floor\n";
  EXPECT_FALSE(missesBound(1.0249, 1.0, 0.025, 0.001));
  EXPECT_TRUE(missesBound(1.0251, 1.0, 0.025, 0.001));
  EXPECT_TRUE(missesBound(0.9749, 1.0, 0.025, 0.001));
}

TEST(Refinement, JustPastOnePicosecond) {
  std::cout << "refinement: at 20 ps the 1 ps floor governs\n";
  EXPECT_FALSE(missesBound(0.0209, 0.020, 0.025, 0.001));
  EXPECT_TRUE(missesBound(0.0211, 0.020, 0.025, 0.001));
  EXPECT_TRUE(missesBound(0.0189, 0.020, 0.025, 0.001));
  EXPECT_THROW(missesBound(std::nan(""), 0.02, 0.025, 0.001), Error);
}

TEST(Integrate, ChargeOfAConstantCurrent) {
  std::vector<double> time = {0, 1e-9, 2e-9, 3e-9}, current = {1e-3, 1e-3, 1e-3, 1e-3};
  std::cout << "integrate: 1 mA over 1.5 ns is 1.5 pC\n";
  EXPECT_NEAR(integrate(time, current, 0.5e-9, 2e-9), 1.5e-12, 1e-20);
  EXPECT_THROW(integrate(time, current, 2e-9, 1e-9), Error);
  EXPECT_THROW(integrate(time, current, 0, 4e-9), Error);
}

TEST(Table, OffGridInBothAxesAndLastInterval) {
  // Corners all differ: v = 1 + 2x + 3y + 4xy is reproduced exactly by bilinear interpolation
  Table table;
  table.index1 = {0.01, 0.1, 1.0};
  table.index2 = {0.001, 0.01, 0.1};
  for (double x : table.index1) {
    std::vector<double> row;
    for (double y : table.index2) row.push_back(1 + 2 * x + 3 * y + 4 * x * y);
    table.values.push_back(row);
  }
  auto exact = [](double x, double y) { return 1 + 2 * x + 3 * y + 4 * x * y; };
  std::cout << "table: off-grid points, last interval and outside the grid\n";
  EXPECT_NEAR(table.lookup(0.05, 0.005), exact(0.05, 0.005), 1e-12);
  EXPECT_NEAR(table.lookup(0.5, 0.05), exact(0.5, 0.05), 1e-12);
  EXPECT_NEAR(table.lookup(0.5, 0.005), exact(0.5, 0.005), 1e-12);
  // Outside the grid the last interval is extrapolated linearly
  EXPECT_NEAR(table.lookup(2.0, 0.2), exact(2.0, 0.2), 1e-12);
  EXPECT_NEAR(table.lookup(0.001, 0.0005), exact(0.001, 0.0005), 1e-12);
}

TEST(Table, CurvedTableInterpolatesBetweenItsCorners) {
  Table table;
  table.index1 = {1, 2, 4};
  table.index2 = {10, 20};
  table.values = {{1, 2}, {3, 5}, {7, 11}};
  std::cout << "table: a cell whose four corners differ\n";
  // Midpoint of the last slew interval and the load interval: mean of 3, 5, 7, 11
  EXPECT_NEAR(table.lookup(3, 15), 6.5, 1e-12);
  EXPECT_NEAR(table.lookup(1.5, 12), 0.5 * 0.8 * 1 + 0.5 * 0.8 * 3 + 0.5 * 0.2 * 2 + 0.5 * 0.2 * 5, 1e-12);
}

TEST(Table, BadTablesFail) {
  Table table;
  table.index1 = {1, 1};
  table.index2 = {1, 2};
  table.values = {{1, 2}, {3, 4}};
  std::cout << "table: repeated index, short row, missing value\n";
  EXPECT_THROW(table.lookup(1, 1), Error);
  table.index1 = {1, 2};
  table.values = {{1, 2}, {3}};
  EXPECT_THROW(table.lookup(1, 1), Error);
  table.values = {{1, 2}, {3, std::nan("")}};
  EXPECT_THROW(table.lookup(1, 1), Error);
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
