// Unseen-point check tests
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>

#include "characterise/unseen.h"
#include "common/error.h"
#include "liberty/reader.h"
#include "report/histogram.h"

using namespace vorcc;
using namespace vorcc::characterise;
namespace fs = std::filesystem;

namespace {

liberty::CellModel caseCell() {
  static liberty::LibraryModel library =
      liberty::readLibrary(fs::path(VORCC_SOURCE_DIR) / "tests/cases/liberty/reader_case.lib");
  return library.cell("case_buf");
}

// Direct runs that equal the NLDM lookups, with the rise delay set apart
DirectPoint directNear(const liberty::TimingArc& arc, double slew, double load, double riseDelay) {
  double rise = arc.riseTransition->lookup(slew, load), fall = arc.fallTransition->lookup(slew, load);
  return {slew, load, riseDelay, rise, arc.cellFall->lookup(slew, load), fall, rise, rise, fall, fall};
}

double ofBound(const std::vector<UnseenError>& errors, const std::string& model, const std::string& figure) {
  for (const auto& error : errors)
    if (error.model == model && error.figure == figure) return error.ofBound;
  throw std::runtime_error("no figure " + model + " " + figure);
}

double riseDelayOfBound(const std::vector<UnseenError>& errors) {
  for (const auto& error : errors)
    if (error.model == "nldm" && error.figure == "delay rise") return error.ofBound;
  throw std::runtime_error("no rise delay figure");
}

fs::path writeCase(const std::string& name, const std::string& text) {
  fs::path folder = fs::path(VORCC_SOURCE_DIR) / "build/test-runs/unseen";
  fs::create_directories(folder);
  std::ofstream(folder / name) << text;
  return folder / name;
}

}

TEST(Unseen, JustPastFivePercent) {
  auto cell = caseCell();
  const auto& arc = cell.arc("X", "A");
  UnseenPoint point{"A", "X", 0.09, 0.009};
  double model = arc.cellRise->lookup(point.slew, point.load);
  ASSERT_GT(0.05 * model, 0.002);
  Thresholds thresholds;
  std::cout << "unseen: a rise delay of " << model << " ns against direct runs 4.99% and 5.01% away\n";
  auto inside = compareUnseen(cell, {point}, {directNear(arc, point.slew, point.load, model / 1.0499)}, 1.8, thresholds);
  auto outside = compareUnseen(cell, {point}, {directNear(arc, point.slew, point.load, model / 1.0501)}, 1.8, thresholds);
  EXPECT_LT(riseDelayOfBound(inside), 1.0);
  EXPECT_GT(riseDelayOfBound(outside), 1.0);
}

TEST(Unseen, JustPastTwoPicoseconds) {
  auto cell = caseCell();
  const auto& arc = cell.arc("X", "A");
  UnseenPoint point{"A", "X", 0.012, 0.0012};
  double model = arc.cellRise->lookup(point.slew, point.load);
  ASSERT_LT(0.05 * model, 0.002);
  Thresholds thresholds;
  std::cout << "unseen: a rise delay of " << model << " ns, where the 2 ps floor governs\n";
  auto inside = compareUnseen(cell, {point}, {directNear(arc, point.slew, point.load, model - 0.00199)}, 1.8, thresholds);
  auto outside = compareUnseen(cell, {point}, {directNear(arc, point.slew, point.load, model - 0.00201)}, 1.8, thresholds);
  EXPECT_LT(riseDelayOfBound(inside), 1.0);
  EXPECT_GT(riseDelayOfBound(outside), 1.0);
}

TEST(Unseen, WorstInBothOrders) {
  UnseenError small{{"A", "X", 0.1, 0.01}, "combinational", "positive_unate", "nldm", "delay rise", 0.1, 0.1, 0.4, 0.4};
  UnseenError large{{"A", "X", 0.2, 0.02}, "combinational", "positive_unate", "ccs", "slew fall", 0.1, 0.1, 0.9, 0.9};
  std::cout << "unseen: the worst of two figures, either order\n";
  EXPECT_DOUBLE_EQ(worstError({small, large}).ofBound, 0.9);
  EXPECT_DOUBLE_EQ(worstError({large, small}).ofBound, 0.9);
  EXPECT_DOUBLE_EQ(worstOf({small, large}, "nldm"), 0.4);
  EXPECT_DOUBLE_EQ(worstOf({large, small}, "ccs"), 0.9);
  EXPECT_THROW(worstError({}), Error);
  EXPECT_THROW(worstOf({small}, "ccs"), Error);
}

TEST(Unseen, MismatchedOrMissingInputFails) {
  auto cell = caseCell();
  const auto& arc = cell.arc("X", "A");
  Thresholds thresholds;
  UnseenPoint point{"A", "X", 0.05, 0.005};
  std::cout << "unseen: a run of another point, a missing run, an unknown arc\n";
  EXPECT_THROW(compareUnseen(cell, {point}, {directNear(arc, 0.04, 0.005, 0.1)}, 1.8, thresholds), Error);
  EXPECT_THROW(compareUnseen(cell, {point}, {}, 1.8, thresholds), Error);
  UnseenPoint unknown{"B", "X", 0.05, 0.005};
  EXPECT_THROW(compareUnseen(cell, {unknown}, {directNear(arc, 0.05, 0.005, 0.1)}, 1.8, thresholds), Error);
  DirectPoint broken = directNear(arc, 0.05, 0.005, std::nan(""));
  EXPECT_THROW(compareUnseen(cell, {point}, {broken}, 1.8, thresholds), Error);
}

TEST(Unseen, PointsFileMustBeWhole) {
  std::cout << "unseen: points files that are garbled, of another cell, or missing a value\n";
  auto good = writeCase("good.toml", "cell = \"c\"\n[[point]]\npin = \"A\"\noutput = \"X\"\nslew = 0.1\nload = 0.01\n");
  EXPECT_EQ(readUnseenPoints(good, "c").size(), 1u);
  EXPECT_THROW(readUnseenPoints(good, "other"), Error);
  EXPECT_THROW(readUnseenPoints(writeCase("garbled.toml", "cell = \"c\"\n[[point]\npin = \"A\"\n"), "c"), Error);
  EXPECT_THROW(readUnseenPoints(writeCase("noload.toml", "cell = \"c\"\n[[point]]\npin = \"A\"\noutput = \"X\"\nslew = 0.1\n"), "c"), Error);
  EXPECT_THROW(readUnseenPoints(writeCase("negative.toml", "cell = \"c\"\n[[point]]\npin = \"A\"\noutput = \"X\"\nslew = -0.1\nload = 0.01\n"), "c"), Error);
  EXPECT_THROW(readUnseenPoints(writeCase("empty.toml", "cell = \"c\"\n"), "c"), Error);
  EXPECT_THROW(readUnseenPoints(fs::path(VORCC_SOURCE_DIR) / "build/test-runs/unseen/absent.toml", "c"), Error);
}

TEST(Unseen, ChosenPointsAreNeverGridPointsOrMidpoints) {
  auto result = boost::json::parse(R"({"arcs":[{"pin":"A","output":"X",
      "index_1":[0.01,0.03,0.1,0.3,1.5],"index_2":[0.0005,0.002,0.01,0.05]}]})").as_object();
  auto points = chooseUnseenPoints(result);
  std::cout << "unseen: " << points.size() << " points on a 5 by 4 grid\n";
  EXPECT_EQ(points.size(), 3u * 3u * 2u);
  std::vector<double> slews = {0.01, 0.03, 0.1, 0.3, 1.5}, loads = {0.0005, 0.002, 0.01, 0.05};
  for (const auto& point : points) {
    for (size_t i = 0; i + 1 < slews.size(); ++i) {
      EXPECT_GT(std::fabs(point.slew - slews[i]), 1e-9);
      EXPECT_GT(std::fabs(point.slew - std::sqrt(slews[i] * slews[i + 1])), 1e-9);
    }
    for (size_t j = 0; j + 1 < loads.size(); ++j) {
      EXPECT_GT(std::fabs(point.load - loads[j]), 1e-12);
      EXPECT_GT(std::fabs(point.load - std::sqrt(loads[j] * loads[j + 1])), 1e-12);
    }
    EXPECT_GT(point.slew, slews.front());
    EXPECT_LT(point.slew, slews.back());
  }
  auto text = unseenPointsToml("c", points, "a test");
  auto file = writeCase("chosen.toml", text);
  EXPECT_EQ(readUnseenPoints(file, "c").size(), points.size());
}

TEST(Unseen, OutputTimingOfARamp) {
  // 0 to 1.8 V over 1 ns starting at 0.2 ns after the input's threshold
  std::vector<double> time = {0.0, 0.2, 1.2, 2.0}, volts = {0.0, 0.0, 1.8, 1.8};
  Thresholds thresholds;
  std::cout << "unseen: delay and slew of a ramp\n";
  EdgeTiming rise = outputEdge(time, volts, true, 1.8, thresholds, -1);
  EXPECT_NEAR(rise.delay, 0.7, 1e-12);
  EXPECT_NEAR(rise.transition, 0.6, 1e-12);
  EXPECT_THROW(outputEdge(time, volts, false, 1.8, thresholds, -1), Error);
}

namespace {

// One arc whose two rise vectors climb at 1.8 V/ns and 1.35 V/ns from 1 ns,
// so they reach 0.9 V 1.0 ns and 1.17 ns after their reference time of 0.5 ns
liberty::CellModel gridCell(double delayShift) {
  liberty::TimingArc arc;
  arc.pin = "X";
  arc.relatedPin = "A";
  liberty::CcsTable table;
  for (double load : {0.01, 0.02}) {
    double span = load == 0.01 ? 1.2 : 1.6;
    double rate = 1.8 / span * 1.2;
    table.vectors.push_back({0.1, load, 0.5, {1.0, 1.0 + span, 2.0 + span}, {rate * load, rate * load, 0}});
  }
  arc.currentRise = table;
  auto own = [&](size_t k, double share) {
    const auto& v = table.vectors[k];
    return v.time[0] + share * 1.8 * v.load / v.current[0];
  };
  liberty::Table2 delay{{0.1, 0.2}, {0.01, 0.02}, {}}, slew{{0.1, 0.2}, {0.01, 0.02}, {}};
  std::vector<double> delays, slews;
  for (size_t k = 0; k < 2; ++k) {
    delays.push_back(own(k, 0.5) - 0.5 + (k == 1 ? delayShift : 0));
    slews.push_back(own(k, 0.8) - own(k, 0.2));
  }
  delay.values = {delays, delays};
  slew.values = {slews, slews};
  arc.cellRise = delay;
  arc.riseTransition = slew;
  liberty::CellModel cell;
  cell.name = "grid_case";
  cell.arcs.push_back(arc);
  return cell;
}

double worstGrid(const std::vector<UnseenError>& errors) { return worstError(errors).ofBound; }

}

TEST(GridVectors, JustPastTheShapeBound) {
  Thresholds thresholds;
  auto exact = compareGridVectors(gridCell(0), 1.8, thresholds);
  ASSERT_EQ(exact.size(), 4u);
  std::cout << "grid vectors: exact vectors, worst share " << worstGrid(exact) << "\n";
  EXPECT_LT(worstGrid(exact), 1e-6);

  // The second vector's table delay of about 0.7 ns sits 1.01% and 0.99% away
  auto cell = gridCell(0);
  double delay = cell.arcs[0].cellRise->values[0][1];
  auto outside = compareGridVectors(gridCell(delay * 0.0102), 1.8, thresholds);
  auto inside = compareGridVectors(gridCell(delay * 0.0099), 1.8, thresholds);
  std::cout << "grid vectors: table delay " << delay << " ns moved by 1.02% and 0.99%\n";
  EXPECT_GT(worstGrid(outside), 1.0);
  EXPECT_LT(worstGrid(inside), 1.0);
  EXPECT_EQ(worstError(outside).point.load, 0.02);
}

TEST(GridVectors, MissingTablesFail) {
  Thresholds thresholds;
  auto cell = gridCell(0);
  cell.arcs[0].cellRise.reset();
  EXPECT_THROW(compareGridVectors(cell, 1.8, thresholds), Error);
  auto bare = gridCell(0);
  bare.arcs[0].currentRise.reset();
  EXPECT_THROW(compareGridVectors(bare, 1.8, thresholds), Error);
}

TEST(Unseen, SlewJudgedAgainstTiedStates) {
  auto cell = caseCell();
  const auto& arc = cell.arc("X", "A");
  Thresholds thresholds;
  UnseenPoint point{"A", "X", 0.09, 0.009};
  double model = arc.fallTransition->lookup(point.slew, point.load);
  ASSERT_GT(0.05 * model, 0.002);
  std::cout << "unseen: a fall slew of " << model << " ns between two tied states' slews, and just past each end\n";
  DirectPoint run = directNear(arc, point.slew, point.load, arc.cellRise->lookup(point.slew, point.load));
  run.fallTransitionLow = model * 0.9;
  run.fallTransitionHigh = model * 1.1;
  EXPECT_DOUBLE_EQ(ofBound(compareUnseen(cell, {point}, {run}, 1.8, thresholds), "nldm", "slew fall"), 0.0);
  run.fallTransitionLow = model / 1.0499;
  run.fallTransitionHigh = model * 1.2;
  EXPECT_DOUBLE_EQ(ofBound(compareUnseen(cell, {point}, {run}, 1.8, thresholds), "nldm", "slew fall"), 0.0);
  run.fallTransitionLow = model / 0.9501;
  EXPECT_LT(ofBound(compareUnseen(cell, {point}, {run}, 1.8, thresholds), "nldm", "slew fall"), 1.0);
  run.fallTransitionLow = model / 0.9499;
  EXPECT_GT(ofBound(compareUnseen(cell, {point}, {run}, 1.8, thresholds), "nldm", "slew fall"), 1.0);
  run.fallTransitionLow = model * 0.8;
  run.fallTransitionHigh = model / 1.0501;
  EXPECT_GT(ofBound(compareUnseen(cell, {point}, {run}, 1.8, thresholds), "nldm", "slew fall"), 1.0);
  run.fallTransitionHigh = model / 1.0499;
  EXPECT_LT(ofBound(compareUnseen(cell, {point}, {run}, 1.8, thresholds), "nldm", "slew fall"), 1.0);

  // Count an NLDM slew that passes only on the tie, not one that passes either way
  auto nldmOnly = [&](const DirectPoint& direct) {
    std::vector<UnseenError> out;
    for (const auto& error : compareUnseen(cell, {point}, {direct}, 1.8, thresholds))
      if (error.model == "nldm") out.push_back(error);
    return out;
  };
  run.fallTransition = model * 0.8;
  EXPECT_EQ(slewsDecidedByTie(nldmOnly(run)), 1u);
  run.fallTransition = model;
  EXPECT_EQ(slewsDecidedByTie(nldmOnly(run)), 0u);

  // An empty range fails
  run.fallTransitionLow = model * 1.1;
  run.fallTransitionHigh = model * 0.9;
  EXPECT_THROW(compareUnseen(cell, {point}, {run}, 1.8, thresholds), Error);
}

TEST(Unseen, ErrorsFileReadsBackIntoTheHistograms) {
  std::cout << "unseen: two figures and a grid vector written and read back\n";
  UnseenPoint point{"TE_B", "Z", 0.3, 0.04};
  std::vector<UnseenError> errors = {
      {point, "three_state_disable", "positive_unate", "nldm", "delay fall", -0.089, -0.091, 1.0, 1.0},
      {point, "three_state_enable", "negative_unate", "ccs", "slew rise", 0.105, 0.1, 1.0, 1.0},
      {point, "three_state_enable", "negative_unate", "ccs grid", "delay rise", 0.2, 0.2, 0.0, 0.0}};
  std::string text = unseenErrorsCsv("case_ebuf", errors);
  auto read = report::readUnseenErrors(text, "inline");
  ASSERT_EQ(read.entries.size(), 2u);
  EXPECT_EQ(read.gridRows, 1u);
  EXPECT_EQ(read.entries[0].arcClass, "three_state_disable");
  EXPECT_NEAR(read.entries[0].percent, 200.0 / 91, 1e-6);
  EXPECT_NEAR(read.entries[1].percent, 5, 1e-6);
  EXPECT_THROW(unseenErrorsCsv("case_ebuf", {}), Error);
}
