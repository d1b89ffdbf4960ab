// Unseen-point check tests
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <limits>

#include "characterise/unseen.h"
#include "common/error.h"
#include "liberty/reader.h"
#include "report/histogram.h"
#include "test_support.h"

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

// Timing checks of a flip-flop

namespace {

const char* const goodChecks = R"(cell = "c"

[[check]]
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
table = "rise_constraint"
related_slew = 0.1
pin_slew = 0.3

[[check]]
pin = "CLK"
related_pin = "CLK"
timing_type = "min_pulse_width"
table = "fall_constraint"
pin_slew = 0.2
)";

std::string replaced(std::string text, const std::string& from, const std::string& to) {
  size_t at = text.find(from);
  if (at == std::string::npos) throw std::runtime_error("no " + from + " in the case");
  return text.replace(at, from.size(), to);
}

liberty::CellModel flopCase() {
  static liberty::LibraryModel library =
      liberty::readLibrary(fs::path(VORCC_SOURCE_DIR) / "tests/cases/liberty/sequential_case.lib");
  return library.cell("case_sdfrtp");
}

}

TEST(Unseen, CheckFileMustBeWhole) {
  auto checks = readUnseenChecks(writeCase("checks.toml", goodChecks), "c");
  std::cout << "unseen checks: " << checks.size() << " checks read from a good file\n";
  ASSERT_EQ(checks.size(), 2u);
  EXPECT_EQ(checks[0].pin, "D");
  EXPECT_EQ(checks[0].related, "CLK");
  EXPECT_EQ(checks[0].type, "setup_rising");
  EXPECT_TRUE(checks[0].rising);
  EXPECT_DOUBLE_EQ(checks[0].relatedSlew, 0.1);
  EXPECT_DOUBLE_EQ(checks[0].pinSlew, 0.3);
  EXPECT_FALSE(checks[1].rising);
  EXPECT_DOUBLE_EQ(checks[1].relatedSlew, 0.0);

  // Each broken file must fail
  auto refused = [](const std::string& what, const std::string& name, const std::string& text) {
    std::string error = vorcc::testing::errorOf([&] { readUnseenChecks(writeCase(name, text), "c"); });
    std::cout << "unseen checks: " << what << ": " << (error.empty() ? "accepted" : error) << "\n";
    EXPECT_FALSE(error.empty()) << what;
  };
  refused("no related_pin", "norelated.toml", replaced(goodChecks, "related_pin = \"CLK\"\ntiming_type = \"setup", "timing_type = \"setup"));
  refused("table rise_constrain", "badtable.toml", replaced(goodChecks, "\"rise_constraint\"", "\"rise_constrain\""));
  refused("pin_slew 0", "zeroslew.toml", replaced(goodChecks, "pin_slew = 0.3", "pin_slew = 0"));
  refused("related_slew -0.1", "negative.toml", replaced(goodChecks, "related_slew = 0.1", "related_slew = -0.1"));
  refused("setup without related_slew", "norelatedslew.toml", replaced(goodChecks, "related_slew = 0.1\n", ""));
  refused("garbled", "garbledcheck.toml", replaced(goodChecks, "[[check]]", "[[check]"));
  EXPECT_THROW(readUnseenChecks(writeCase("checks.toml", goodChecks), "other"), Error);
}

TEST(Unseen, ChosenChecksTakeTurns) {
  auto result = boost::json::parse(R"({"timing_checks":[
    {"pin":"D","related_pin":"CLK","timing_type":"setup_rising","table":"rise_constraint","status":"pass",
     "index_related":[0.01,0.5,1.5],"index_pin":[0.01,0.5,1.5]},
    {"pin":"D","related_pin":"CLK","timing_type":"hold_rising","table":"fall_constraint","status":"fail",
     "index_related":[0.01,0.5,1.5],"index_pin":[0.01,0.5,1.5]},
    {"pin":"D","related_pin":"CLK","timing_type":"hold_rising","table":"rise_constraint","status":"pass",
     "index_related":[0.01,0.2,0.9],"index_pin":[0.02,0.3,1.1]},
    {"pin":"CLK","related_pin":"CLK","timing_type":"min_pulse_width","table":"rise_constraint","status":"pass",
     "index_related":[],"index_pin":[0.01,0.2,0.9]},
    {"pin":"SCE","related_pin":"CLK","timing_type":"setup_rising","table":"fall_constraint","status":"pass",
     "index_related":[0.01,0.5,1.5],"index_pin":[0.01,0.5,1.5]},
    {"pin":"SCD","related_pin":"CLK","timing_type":"setup_rising","table":"rise_constraint","status":"pass",
     "index_related":[0.01,0.5,1.5],"index_pin":[0.01,0.5,1.5]}]})").as_object();
  auto checks = chooseUnseenChecks(result);
  for (const auto& check : checks)
    std::cout << "unseen checks: " << check.pin << " " << check.type << (check.rising ? " rise" : " fall") << " at "
              << check.relatedSlew << " and " << check.pinSlew << " ns\n";
  ASSERT_EQ(checks.size(), 5u);

  // Turns: first intervals at 30% and 70%, then the related pin's last, the pin's last, both, then 70% and 30%
  struct Expected {
    std::string pin, type;
    bool rising;
    double related, own;
  };
  const std::vector<Expected> expected = {
      {"D", "setup_rising", true, 0.01 * std::pow(50.0, 0.3), 0.01 * std::pow(50.0, 0.7)},
      {"D", "hold_rising", true, 0.2 * std::pow(4.5, 0.3), 0.02 * std::pow(15.0, 0.7)},
      {"CLK", "min_pulse_width", true, 0.0, 0.2 * std::pow(4.5, 0.7)},
      {"SCE", "setup_rising", false, 0.5 * std::pow(3.0, 0.3), 0.5 * std::pow(3.0, 0.7)},
      {"SCD", "setup_rising", true, 0.01 * std::pow(50.0, 0.7), 0.01 * std::pow(50.0, 0.3)}};
  for (size_t k = 0; k < expected.size(); ++k) {
    EXPECT_EQ(checks[k].pin, expected[k].pin) << k;
    EXPECT_EQ(checks[k].type, expected[k].type) << k;
    EXPECT_EQ(checks[k].rising, expected[k].rising) << k;
    EXPECT_NEAR(checks[k].relatedSlew, expected[k].related, 1e-12) << k;
    EXPECT_NEAR(checks[k].pinSlew, expected[k].own, 1e-12) << k;
  }

  EXPECT_TRUE(chooseUnseenChecks(boost::json::parse(R"({"arcs":[]})").as_object()).empty());
  auto written = writeCase("chosenchecks.toml", unseenPointsToml("c", {{"A", "X", 0.1, 0.01}}, "a test", checks));
  EXPECT_EQ(readUnseenChecks(written, "c").size(), checks.size());
}

TEST(Unseen, CheckJustPastFivePercentAndTwoPicoseconds) {
  UnseenCheck check{"D", "CLK", "setup_rising", true, 0.1, 0.3};
  auto share = [&](double table, double direct) { return compareUnseenCheck(check, table, direct).ofBound; };
  std::cout << "unseen checks: direct 100 ps, table 104.99 and 105.01 ps: " << share(0.10499, 0.1) << ", "
            << share(0.10501, 0.1) << "; 95.01 and 94.99 ps: " << share(0.09501, 0.1) << ", " << share(0.09499, 0.1)
            << "\n";
  EXPECT_LT(share(0.10499, 0.1), 1.0);
  EXPECT_GT(share(0.10501, 0.1), 1.0);
  EXPECT_LT(share(0.09501, 0.1), 1.0);
  EXPECT_GT(share(0.09499, 0.1), 1.0);

  // Below 40 ps the 2 ps floor governs, also for a negative hold value
  std::cout << "unseen checks: direct 20 ps, table 21.99 and 22.01 ps: " << share(0.02199, 0.02) << ", "
            << share(0.02201, 0.02) << "; direct -30 ps, table -31.99 and -32.01 ps: " << share(-0.03199, -0.03)
            << ", " << share(-0.03201, -0.03) << "\n";
  EXPECT_LT(share(0.02199, 0.02), 1.0);
  EXPECT_GT(share(0.02201, 0.02), 1.0);
  EXPECT_LT(share(-0.03199, -0.03), 1.0);
  EXPECT_GT(share(-0.03201, -0.03), 1.0);

  // Unequal values in both orders: the direct value sets the bound
  std::cout << "unseen checks: 100 ps against 120 ps " << share(0.1, 0.12) << ", 120 ps against 100 ps "
            << share(0.12, 0.1) << "\n";
  EXPECT_NEAR(share(0.1, 0.12), 0.02 / 0.006, 1e-9);
  EXPECT_NEAR(share(0.12, 0.1), 0.02 / 0.005, 1e-9);

  auto error = compareUnseenCheck(check, 0.11, 0.1);
  EXPECT_EQ(error.model, "check");
  EXPECT_EQ(error.figure, "rise_constraint");
  EXPECT_EQ(error.arcClass, "setup_rising");
  EXPECT_EQ(error.point.pin, "CLK");
  EXPECT_EQ(error.point.output, "D");
  EXPECT_DOUBLE_EQ(error.point.slew, 0.1);
  EXPECT_DOUBLE_EQ(error.point.load, 0.3);
  EXPECT_THROW(compareUnseenCheck(check, std::nan(""), 0.1), Error);
  EXPECT_THROW(compareUnseenCheck(check, 0.1, std::numeric_limits<double>::infinity()), Error);
}

TEST(Unseen, CheckTableValueOffTheGrid) {
  auto cell = flopCase();
  // D setup rise at 0.55 ns related (half of 0.2..0.9) and 0.7 ns pin (half of 0.3..1.1)
  double setup = checkTableValue(cell, {"D", "CLK", "setup_rising", true, 0.55, 0.7});
  double expected = 0.25 * (0.1198765 + 0.2487654 + 0.07456789 + 0.2098765);
  // CLK low pulse at 0.55 ns, half of 0.2..0.9
  double pulse = checkTableValue(cell, {"CLK", "CLK", "min_pulse_width", false, 0, 0.55});
  std::cout << "unseen checks: D setup " << setup << " ns (expected " << expected << "), CLK low pulse " << pulse
            << " ns\n";
  EXPECT_NEAR(setup, expected, 1e-9);
  EXPECT_NEAR(pulse, 0.5 * (0.2987654 + 0.5912346), 1e-9);

  // A high pulse of RESET_B and a recovery of D are not in the library
  EXPECT_THROW(checkTableValue(cell, {"RESET_B", "RESET_B", "min_pulse_width", true, 0, 0.3}), Error);
  EXPECT_THROW(checkTableValue(cell, {"D", "CLK", "recovery_rising", true, 0.1, 0.3}), Error);
}

TEST(Unseen, ClearGroupComparesItsOneEdge) {
  auto cell = flopCase();
  const auto& arc = cell.arc("Q", "RESET_B", "clear");
  ASSERT_FALSE(arc.cellRise.has_value());
  ASSERT_TRUE(arc.cellFall.has_value());
  UnseenPoint point{"RESET_B", "Q", 0.1, 0.005};
  double delay = arc.cellFall->lookup(point.slew, point.load), slew = arc.fallTransition->lookup(point.slew, point.load);
  // Rise figures that are no number would throw if the group read them
  double none = std::nan("");
  DirectPoint direct{point.slew, point.load, none, none, delay, slew, none, none, slew, slew};
  Thresholds thresholds;
  auto errors = compareUnseenGroup(arc, {point}, {direct}, 1.8, thresholds);
  for (const auto& error : errors)
    std::cout << "unseen clear: " << error.model << " " << error.figure << " " << error.modelNs << " ns against "
              << error.directNs << " ns, " << error.ofBound << " of the bound\n";
  ASSERT_EQ(errors.size(), 4u);
  for (const auto& error : errors) {
    EXPECT_NE(error.figure.find("fall"), std::string::npos) << error.figure;
    EXPECT_EQ(error.arcClass, "clear");
  }
  EXPECT_DOUBLE_EQ(ofBound(errors, "nldm", "delay fall"), 0.0);
  EXPECT_DOUBLE_EQ(ofBound(errors, "nldm", "slew fall"), 0.0);
  EXPECT_NO_THROW(ofBound(errors, "ccs", "delay fall"));
  EXPECT_NO_THROW(ofBound(errors, "ccs", "slew fall"));

  // A direct fall delay 5.01% away misses
  direct.fallDelay = delay / 1.0501;
  EXPECT_GT(ofBound(compareUnseenGroup(arc, {point}, {direct}, 1.8, thresholds), "nldm", "delay fall"), 1.0);

  // A group without a delay table fails
  liberty::TimingArc bare = arc;
  bare.cellFall.reset();
  EXPECT_THROW(compareUnseenGroup(bare, {point}, {direct}, 1.8, thresholds), Error);

  // Only a clear may lack an edge: the same one-edge group as a rising_edge group fails
  liberty::TimingArc clocked = arc;
  clocked.timingType = "rising_edge";
  clocked.relatedPin = "RESET_B";
  EXPECT_THROW(compareUnseenGroup(clocked, {point}, {direct}, 1.8, thresholds), Error);
}
