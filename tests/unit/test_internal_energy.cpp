// Internal energy: the settled window and events of several outputs
#include <gtest/gtest.h>

#include <boost/json.hpp>

#include <cmath>
#include <iostream>
#include <limits>
#include <vector>

#include "characterise/characterise.h"
#include "characterise/function.h"
#include "characterise/measure.h"
#include "characterise/run.h"
#include "common/error.h"

using namespace vorcc;
using namespace vorcc::characterise;

namespace {

constexpr double t0 = 0.1e-9, middle = 0.5e-9, end = 10e-9, step = 0.01e-9;
constexpr double drawBefore = 1e-6, drawAfter = 3e-6;  // W

// Supply draw of 1 uW before the input's midpoint and 3 uW from it on, plus a
// 1 mW triangle from 0.1 ns to 0.9 ns (0.4 pJ), sampled every 10 ps
void supply(std::vector<double>& time, std::vector<double>& drawn) {
  for (int i = 0; i <= int(std::lround(end / step)); ++i) {
    double t = i * step;
    double triangle = t < t0 || t > 0.9e-9 ? 0 : 1e-3 * (1 - std::fabs(t - middle) / 0.4e-9);
    time.push_back(t);
    drawn.push_back((i < 50 ? drawBefore : drawAfter) + triangle);
  }
}

CellSpec fullAdder() {
  CellSpec cell;
  cell.name = "fa";
  cell.inputs = {"A", "B", "CIN"};
  cell.outputs.push_back({"COUT", Function("(A&B) | (A&CIN) | (B&CIN)"), std::nullopt});
  cell.outputs.push_back({"SUM", Function("A^B^CIN"), std::nullopt});
  return cell;
}

const Arc& arcOf(const std::vector<Arc>& arcs, const std::string& pin, const std::string& output, Sense sense) {
  for (const auto& arc : arcs)
    if (arc.pin == pin && arc.output == output && arc.sense == sense) return arc;
  throw Error("no arc " + pin + " to " + output);
}

// One case's result as arcMeasure writes it (s, J)
boost::json::object caseResult(double delay, double energy) {
  boost::json::object out;
  out["delay"] = delay;
  out["transition"] = 2 * delay;
  out["energy"] = energy;
  out["reference_time"] = 1e-10;
  out["vector_time"] = boost::json::array{1e-10, 2e-10};
  out["vector_current"] = boost::json::array{0.0, 1e-4};
  out["c1"] = 1e-15;
  out["c2"] = 2e-15;
  return out;
}

}

TEST(EventEnergy, TriangleLessEachStatesDrawAndTheLoad) {
  std::vector<double> time, drawn;
  supply(time, drawn);
  std::vector<boost::json::object> results(2);
  addEnergyParts(results[0], time, drawn, t0, middle, 100e-15, "A&!B", "A&B");
  addEnergyParts(results[1], time, drawn, t0, middle, 100e-15, "A&B", "A&!B");
  internalEnergies(results, {{"A&!B", drawBefore}, {"A&B", drawAfter}});

  // The step from 1 uW to 3 uW falls in the sample interval before the midpoint
  double expected = 0.4e-12 - 100e-15 + 0.5 * (drawAfter - drawBefore) * step;
  double swapped = expected + (drawAfter - drawBefore) * ((end - middle) - (middle - t0));
  double energy = results[0].at("energy").as_double(), other = results[1].at("energy").as_double();
  std::cout << "energy: 0.4 pJ triangle less 100 fJ of load and 1 uW then 3 uW: " << energy * 1e15
            << " fJ, with the states swapped " << other * 1e15 << " fJ\n";
  EXPECT_NEAR(energy, expected, 1e-21);
  EXPECT_NEAR(other, swapped, 1e-21);
}

TEST(EventEnergy, ResultsWithoutPartsAreLeftAlone) {
  std::vector<boost::json::object> results(1);
  results[0]["delay"] = 1e-10;
  internalEnergies(results, {});
  std::cout << "energy: a result of timing alone gets no energy\n";
  EXPECT_FALSE(results[0].contains("energy"));
}

TEST(EventEnergy, GarbledInputsFail) {
  std::vector<double> time, drawn;
  supply(time, drawn);
  boost::json::object result;
  std::cout << "energy: midpoint outside the window, unequal lengths, a NaN, an unknown or missing state fail\n";
  EXPECT_THROW(addEnergyParts(result, time, drawn, t0, end + 1e-9, 0, "A", "B"), Error);
  EXPECT_THROW(addEnergyParts(result, time, drawn, middle, t0, 0, "A", "B"), Error);
  auto shorter = drawn;
  shorter.pop_back();
  EXPECT_THROW(addEnergyParts(result, time, shorter, t0, middle, 0, "A", "B"), Error);
  auto broken = drawn;
  broken[100] = std::numeric_limits<double>::quiet_NaN();
  EXPECT_THROW(addEnergyParts(result, time, broken, t0, middle, 0, "A", "B"), Error);

  std::vector<boost::json::object> results(1);
  addEnergyParts(results[0], time, drawn, t0, middle, 0, "A", "B");
  EXPECT_THROW(internalEnergies(results, {{"A", drawBefore}}), Error);
  results[0].erase("state_after");
  EXPECT_THROW(internalEnergies(results, {{"A", drawBefore}, {"B", drawAfter}}), Error);
}

TEST(EventEnergy, StatesFollowTheInputEdge) {
  auto arcs = findArcs(fullAdder());
  const Arc& arc = arcOf(arcs, "A", "COUT", Sense::positive);
  std::cout << "energy: the static states of A's rising and falling edge with B high and CIN low\n";
  for (const auto& arcCase : arc.cases) {
    if (!(arcCase.side.at("B") && !arcCase.side.at("CIN"))) continue;
    auto [before, after] = staticStates(fullAdder(), arc, arcCase);
    std::cout << "  A " << (arcCase.inputRising ? "rising" : "falling") << ": " << before << " to " << after << "\n";
    EXPECT_EQ(before, arcCase.inputRising ? "!A&B&!CIN" : "A&B&!CIN");
    EXPECT_EQ(after, arcCase.inputRising ? "A&B&!CIN" : "!A&B&!CIN");
  }
}

TEST(SharedEnergy, FullAdderEventsCountTheirOutputs) {
  auto arcs = findArcs(fullAdder());
  std::cout << "energy: outputs moved by each fa edge\n";
  for (const auto& arcCase : arcOf(arcs, "A", "COUT", Sense::positive).cases) EXPECT_EQ(arcCase.outputsMoved, 2u);
  for (const auto& arcCase : arcOf(arcs, "A", "SUM", Sense::negative).cases) EXPECT_EQ(arcCase.outputsMoved, 2u);
  for (const auto& arcCase : arcOf(arcs, "A", "SUM", Sense::positive).cases) EXPECT_EQ(arcCase.outputsMoved, 1u);
}

TEST(SharedEnergy, EachGroupLessHalfOfItsOwnCaseAtTheSmallestLoad) {
  auto arcs = findArcs(fullAdder());
  ArcResult result;
  result.arc = arcOf(arcs, "A", "COUT", Sense::positive);
  ASSERT_EQ(result.arc.cases.size(), 4u);
  Grid grid{{0.1, 0.2}, {0.0005, 0.01}};
  std::vector<std::pair<double, double>> at;
  for (double slew : grid.slews)
    for (double load : grid.loads) at.push_back({slew, load});

  // Each state is the slower at one load of each slew, so that the smallest
  // load's slowest case is never the case of the other column
  std::vector<boost::json::object> results;
  for (size_t p = 0; p < at.size(); ++p)
    for (const auto& arcCase : result.arc.cases) {
      bool first = arcCase.state == 0;
      bool slower = (p % 2 == 0) == first;
      double energy = (10 + p + (first ? 1 : 3) + (arcCase.inputRising ? 0 : 0.5)) * 1e-15;
      results.push_back(caseResult(slower ? 2e-10 : 1e-10, energy));
    }
  Settings settings;
  PointValues all;
  fillArcGroups(result, grid, results, 0, at, 0, settings, all);

  std::cout << "energy: A to COUT rise and fall power on a 2 by 2 grid\n";
  for (size_t i = 0; i < 2; ++i)
    for (size_t j = 0; j < 2; ++j) {
      size_t p = i * 2 + j, base = i * 2;
      bool firstSlower = p % 2 == 0;
      double own = firstSlower ? 1 : 3, baseOwn = own;
      double rise = (10 + p + own) - 0.5 * (10 + base + baseOwn);
      double fall = (10 + p + own + 0.5) - 0.5 * (10 + base + baseOwn + 0.5);
      std::cout << "  " << grid.slews[i] << " ns, " << grid.loads[j] << " pF: " << result.risePower.values[i][j] * 1e3
                << " and " << result.fallPower.values[i][j] * 1e3 << " fJ\n";
      EXPECT_NEAR(result.risePower.values[i][j], rise * 1e-3, 1e-12);
      EXPECT_NEAR(result.fallPower.values[i][j], fall * 1e-3, 1e-12);
    }
}

TEST(SharedEnergy, RefusesASmallestLoadOtherThanTheOtherOutputs) {
  auto arcs = findArcs(fullAdder());
  ArcResult result;
  result.arc = arcOf(arcs, "A", "COUT", Sense::positive);
  Grid grid{{0.1, 0.2}, {0.001, 0.01}};
  std::vector<std::pair<double, double>> at;
  std::vector<boost::json::object> results;
  for (double slew : grid.slews)
    for (double load : grid.loads) {
      at.push_back({slew, load});
      for (size_t c = 0; c < result.arc.cases.size(); ++c) results.push_back(caseResult(1e-10 * (c + 1), 1e-14));
    }
  Settings settings;
  PointValues all;
  std::cout << "energy: a grid starting at 1 fF beside 0.5 fF on SUM fails\n";
  EXPECT_THROW(fillArcGroups(result, grid, results, 0, at, 0, settings, all), Error);
}

TEST(StatePower, EachStateKeepsItsOwnCases) {
  auto arcs = findArcs(fullAdder());
  ArcResult result;
  result.arc = arcOf(arcs, "A", "SUM", Sense::positive);
  ASSERT_EQ(result.arc.states.size(), 2u);
  Grid grid{{0.1, 0.2}, {0.0005, 0.01}};
  std::vector<std::pair<double, double>> at;
  for (double slew : grid.slews)
    for (double load : grid.loads) at.push_back({slew, load});

  // State 1 is the slower and draws more, each edge its own energy
  auto energyOf = [](size_t state, bool rising) { return (state ? 20.0 : 5.0) + (rising ? 0 : 1); };
  std::vector<boost::json::object> results;
  for (size_t p = 0; p < at.size(); ++p)
    for (const auto& arcCase : result.arc.cases)
      results.push_back(caseResult(arcCase.state ? 2e-10 : 1e-10, energyOf(arcCase.state, arcCase.outputRising) * 1e-15));
  Settings settings;
  PointValues all;
  fillArcGroups(result, grid, results, 0, at, 0, settings, all);

  std::cout << "energy: A to SUM positive, the default group and each state's own power\n";
  ASSERT_EQ(result.statePower.size(), 2u);
  for (size_t state = 0; state < 2; ++state) {
    const auto& [rise, fall] = result.statePower[state];
    std::cout << "  state " << whenString(result.arc.states[state]) << ": " << rise.values[1][1] * 1e3 << " and "
              << fall.values[1][1] * 1e3 << " fJ\n";
    EXPECT_NEAR(rise.values[1][1], energyOf(state, true) * 1e-3, 1e-12);
    EXPECT_NEAR(fall.values[0][0], energyOf(state, false) * 1e-3, 1e-12);
  }
  EXPECT_NEAR(result.risePower.values[0][1], energyOf(1, true) * 1e-3, 1e-12);
}

TEST(EventEnergy, HeldStartTakesTheDrawAtT0) {
  std::vector<double> time, drawn;
  supply(time, drawn);
  std::vector<boost::json::object> results(1);
  addEnergyParts(results[0], time, drawn, t0, middle, 0, "A&!B", "A&B", true);
  internalEnergies(results, {{"A&!B", 5 * drawBefore}, {"A&B", drawAfter}});
  double expected = 0.4e-12 + 0.5 * (drawAfter - drawBefore) * step;
  std::cout << "energy: a held start takes 1 uW at t0, not the leakage run's 5 uW: "
            << results[0].at("energy").as_double() * 1e15 << " fJ\n";
  EXPECT_NEAR(results[0].at("energy").as_double(), expected, 1e-21);
}

TEST(StatePower, EachCaseOfAClearKeepsItsOwnEnergy) {
  // A clear from a stored 1 in two clock states, the faster one drawing more
  ArcResult result;
  result.arc = Arc{"R", "Q", Sense::positive, {{}}, {}, TimingType::clear};
  result.arc.cases.push_back({{{"CK", false}}, false, false, 0});
  result.arc.cases.push_back({{{"CK", true}}, false, false, 0});
  Grid grid{{0.1, 0.2}, {0.0005, 0.01}};
  std::vector<std::pair<double, double>> at;
  for (double slew : grid.slews)
    for (double load : grid.loads) at.push_back({slew, load});
  auto energyOf = [](size_t c, size_t p) { return (c ? 42.0 : 27.0) + 0.5 * p; };  // fJ
  std::vector<boost::json::object> results;
  for (size_t p = 0; p < at.size(); ++p)
    for (size_t c = 0; c < 2; ++c) results.push_back(caseResult(c ? 1e-10 : 2e-10, energyOf(c, p) * 1e-15));
  Settings settings;
  PointValues all;
  fillArcGroups(result, grid, results, 0, at, 0, settings, all);

  std::cout << "energy: a clear's default table takes the slower case, and each case has its own table\n";
  ASSERT_EQ(result.casePower.size(), 2u);
  for (size_t c = 0; c < 2; ++c)
    for (size_t p = 0; p < at.size(); ++p) {
      const auto& fall = result.casePower[c].second;
      EXPECT_NEAR(fall.values[p / 2][p % 2], energyOf(c, p) * 1e-3, 1e-12);
    }
  std::cout << "  CK low " << result.casePower[0].second.values[1][1] * 1e3 << " fJ, CK high "
            << result.casePower[1].second.values[1][1] * 1e3 << " fJ, default " << result.fallPower.values[1][1] * 1e3
            << " fJ\n";
  EXPECT_NEAR(result.fallPower.values[1][1], energyOf(0, 3) * 1e-3, 1e-12);

  // A combinational arc has no case tables
  ArcResult combinational;
  combinational.arc = arcOf(findArcs(fullAdder()), "A", "SUM", Sense::positive);
  EXPECT_TRUE(combinational.casePower.empty());
}

TEST(EventEnergy, FinalDrawJustInsideAndPastTheSettledLimit) {
  const double vdd = 1.8, limit = 1e-6;
  // ngspice gives the current into each source, so a draw is negative current
  auto drawOf = [&](double watts) { return finalDraw({0.0, -0.75 * watts / vdd}, {0.0, -0.25 * watts / vdd}, vdd); };
  std::cout << "final draw: 0.99 uW gives " << drawOf(0.99e-6) * 1e6 << " uW, 1.01 uW gives " << drawOf(1.01e-6) * 1e6
            << " uW\n";
  EXPECT_LE(drawOf(0.99e-6), limit);
  EXPECT_GT(drawOf(1.01e-6), limit);
  EXPECT_NEAR(drawOf(1.01e-6), 1.01e-6, 1e-15);
  EXPECT_THROW(finalDraw({}, {}, vdd), Error);
  EXPECT_THROW(finalDraw({0.0, 1.0}, {0.0}, vdd), Error);
  EXPECT_THROW(finalDraw({0.0, std::nan("")}, {0.0, 0.0}, vdd), Error);
}
