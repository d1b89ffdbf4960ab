// Error histogram tests
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <iostream>
#include <limits>

#include "characterise/unseen.h"
#include "common/error.h"
#include "report/histogram.h"
#include "spice/hash.h"
#include "test_support.h"

using namespace vorcc;
using namespace vorcc::report;
namespace fs = std::filesystem;

namespace {

const fs::path cases = fs::path(VORCC_SOURCE_DIR) / "tests/cases/report/histogram";

std::vector<size_t> countsOf(const ErrorSource& source, const std::string& arcClass, size_t series) {
  return source.figures(arcClass, series).counts;
}

// Counts with the given bins set and every other bin empty
std::vector<size_t> expected(size_t bins, const std::vector<std::pair<size_t, size_t>>& set) {
  std::vector<size_t> counts(bins, 0);
  for (const auto& [bin, count] : set) counts[bin] = count;
  return counts;
}

void expectFigures(const ErrorSource& source, const std::string& arcClass, size_t series, size_t entries,
                   double median, double magnitude, double worst, const std::string& worstWhere) {
  auto figures = source.figures(arcClass, series);
  EXPECT_EQ(figures.entries, entries) << arcClass << " column " << series;
  EXPECT_NEAR(figures.median, median, 1e-9) << arcClass << " column " << series;
  EXPECT_NEAR(figures.medianMagnitude, magnitude, 1e-9) << arcClass << " column " << series;
  EXPECT_NEAR(figures.worst, worst, 1e-9) << arcClass << " column " << series;
  EXPECT_EQ(figures.worstWhere, worstWhere) << arcClass << " column " << series;
}

ErrorSource tinySource(const std::vector<ErrorEntry>& entries) {
  ErrorSource source;
  source.key = "tiny";
  source.title = "Tiny case";
  source.text = "A made-up case.";
  source.bins = directBins();
  source.series = {"default groups", "when groups"};
  source.entries = entries;
  return source;
}

}  // namespace

TEST(Histogram, ValueOnAnEdgeLandsInOneBin) {
  Bins bins = kitBins();
  ASSERT_EQ(bins.edges.size(), 13u);
  ASSERT_EQ(bins.size(), 14u);
  std::cout << "histogram: every edge of the kit bins goes to the bin above it only\n";
  for (size_t k = 0; k < bins.edges.size(); ++k) {
    double edge = bins.edges[k];
    EXPECT_EQ(bins.index(edge), k + 1) << "edge " << edge;
    size_t holding = 0;
    for (size_t bin = 0; bin < bins.size(); ++bin) {
      bool below = bin == 0 || edge >= bins.edges[bin - 1];
      bool above = bin == bins.edges.size() || edge < bins.edges[bin];
      if (below && above) ++holding;
    }
    EXPECT_EQ(holding, 1u) << "edge " << edge;
  }
  std::cout << "histogram: labels of the outer and inner bins\n";
  EXPECT_EQ(bins.label(0), "below -30");
  EXPECT_EQ(bins.label(7), "[0, 5)");
  EXPECT_EQ(bins.label(13), "30 and above");
  EXPECT_THROW(bins.label(14), Error);
}

TEST(Histogram, JustBelowAndJustAboveAnEdge) {
  const double low = -std::numeric_limits<double>::infinity(), high = std::numeric_limits<double>::infinity();
  Bins bins = directBins();
  std::cout << "histogram: the neighbours of 1% and of the outer edges -6% and 6%\n";
  EXPECT_EQ(bins.index(std::nextafter(1.0, low)), 7u);
  EXPECT_EQ(bins.index(1.0), 8u);
  EXPECT_EQ(bins.index(std::nextafter(1.0, high)), 8u);
  EXPECT_EQ(bins.index(std::nextafter(-6.0, low)), 0u);
  EXPECT_EQ(bins.index(-6.0), 1u);
  EXPECT_EQ(bins.index(std::nextafter(6.0, low)), 12u);
  EXPECT_EQ(bins.index(6.0), 13u);
  std::cout << "histogram: far outside the edges, nothing is dropped\n";
  EXPECT_EQ(bins.index(-1e9), 0u);
  EXPECT_EQ(bins.index(1e9), 13u);
  std::cout << "histogram: a non-finite error fails\n";
  EXPECT_THROW(bins.index(std::nan("")), Error);
  EXPECT_THROW(bins.index(high), Error);
  EXPECT_THROW(Bins::uniform(-6, 6, 5), Error);
}

TEST(Histogram, EmptyClassIsPrintedNotDropped) {
  auto source = tinySource({{"combinational", 0, 0.5, "case_buf A-X cell_rise"}});
  source.emptyReasons["three_state_disable"] = "signoff does not simulate three_state_disable groups.";
  HistogramPage page{"a test run", {"nothing"}, "", {source}};
  std::cout << "histogram: each class has its heading, with or without entries\n";
  std::string text = histogramReport(page);
  EXPECT_NE(text.find("### combinational\n\n| error (%) |"), std::string::npos) << text;
  EXPECT_NE(text.find("### three_state_enable\n\nNo entries.\n"), std::string::npos) << text;
  EXPECT_NE(text.find("### three_state_disable\n\nNo entries. signoff does not simulate three_state_disable groups.\n"),
            std::string::npos)
      << text;
  std::cout << "histogram: an empty class is an empty histogram, not a missing one\n";
  auto figures = source.figures("three_state_enable", 0);
  EXPECT_EQ(figures.entries, 0u);
  EXPECT_EQ(figures.counts, std::vector<size_t>(directBins().size(), 0));
}

TEST(Histogram, GarbledReferenceLineFails) {
  auto file = cases / "garbled_reference.csv";
  std::cout << "histogram: an unparsed number in line 3 of " << file.string() << "\n";
  std::string message = vorcc::testing::errorOf([&] { readKitErrors(file); });
  std::cout << "histogram: " << message << "\n";
  EXPECT_NE(message.find(file.string()), std::string::npos);
  EXPECT_NE(message.find("line 3"), std::string::npos);
  EXPECT_NE(message.find("9x7"), std::string::npos);
  std::cout << "histogram: a reference file without timing_type fails\n";
  EXPECT_THROW(kitErrors(readReference("cell,arc,table,own_ps,kit_ps\na,A-X,cell_rise,90,100\n", true)), Error);
  EXPECT_NO_THROW(readReference("cell,arc,table,own_ps,kit_ps\na,A-X,cell_rise,90,100\n"));
}

TEST(Histogram, GarbledUnseenLineFails) {
  auto file = cases / "garbled_unseen.csv";
  std::cout << "histogram: a short line 3 in " << file.string() << "\n";
  std::string message = vorcc::testing::errorOf([&] { unseenErrors({file}); });
  std::cout << "histogram: " << message << "\n";
  EXPECT_NE(message.find(file.string() + " line 3"), std::string::npos);

  std::cout << "histogram: an unknown model in line 3\n";
  file = cases / "unknown_model_unseen.csv";
  message = vorcc::testing::errorOf([&] { unseenErrors({file}); });
  std::cout << "histogram: " << message << "\n";
  EXPECT_NE(message.find(file.string() + " line 3"), std::string::npos);
  EXPECT_NE(message.find("unknown model 'ecsm'"), std::string::npos);

  std::cout << "histogram: an unparsed number and a header alone\n";
  std::string header = "cell,pin,output,arc_class,group,model,figure,slew_ns,load_pf,model_ns,direct_ns,of_bound\n";
  EXPECT_THROW(readUnseenErrors(header + "a,A,X,combinational,positive_unate,nldm,delay rise,0.1,0.002,0.1q,0.1,0\n",
                                "inline"),
               Error);
  EXPECT_THROW(readUnseenErrors(header, "inline"), Error);
  EXPECT_THROW(readUnseenErrors("cell,pin,output\n", "inline"), Error);
}

TEST(Histogram, MissingFileFails) {
  auto missing = cases / "no_such_file.csv";
  std::cout << "histogram: a missing reference file, unseen file and library\n";
  EXPECT_THROW(readKitErrors(missing), Error);
  EXPECT_THROW(findUnseenErrors({missing}), Error);
  EXPECT_THROW(unseenErrors({missing}), Error);
  EXPECT_THROW(collectHistograms(cases / "signoff", cases / "no_such_library.lib", {cases / "spec"}, "run", ""),
               Error);
  EXPECT_THROW(collectHistograms(cases / "no_such_signoff", cases / "library.lib", {cases / "spec"}, "run", ""),
               Error);

  std::cout << "histogram: a folder without unseen_errors.csv, and no path at all\n";
  std::string message = vorcc::testing::errorOf([&] { findUnseenErrors({cases / "signoff"}); });
  std::cout << "histogram: " << message << "\n";
  EXPECT_NE(message.find("no unseen_errors.csv"), std::string::npos);
  EXPECT_THROW(findUnseenErrors({}), Error);
  EXPECT_THROW(unseenErrors({}), Error);

  std::cout << "histogram: a folder is searched for the benches' files\n";
  auto found = findUnseenErrors({cases / "spec"});
  ASSERT_EQ(found.size(), 1u);
  EXPECT_EQ(found[0], cases / "spec/unseen_case/tt/unseen_errors.csv");
}

TEST(Histogram, UnknownTimingTypeFailsWithItsName) {
  std::cout << "histogram: reference rows of class falling_edge and setup_falling\n";
  ReferenceRow row{"case_dff", "CLK-QN", "cell_rise", 110, 100, "falling_edge"};
  std::string message = vorcc::testing::errorOf([&] { kitErrors({row}); });
  std::cout << "histogram: " << message << "\n";
  EXPECT_NE(message.find("'falling_edge'"), std::string::npos);
  row = {"case_dff", "CLK-EN", "rise_constraint", 90, 100, "setup_falling"};
  message = vorcc::testing::errorOf([&] { kitErrors({row}); });
  std::cout << "histogram: " << message << "\n";
  EXPECT_NE(message.find("'setup_falling'"), std::string::npos);
  row.timingType = "";
  EXPECT_THROW(kitErrors({row}), Error);

  std::cout << "histogram: unseen rows of class falling_edge and setup_falling\n";
  auto file = cases / "unknown_class_unseen.csv";
  message = vorcc::testing::errorOf([&] { unseenErrors({file}); });
  std::cout << "histogram: " << message << "\n";
  EXPECT_NE(message.find(file.string() + " line 2"), std::string::npos);
  EXPECT_NE(message.find("'falling_edge'"), std::string::npos);
  file = cases / "unknown_check_unseen.csv";
  message = vorcc::testing::errorOf([&] { unseenErrors({file}); });
  std::cout << "histogram: " << message << "\n";
  EXPECT_NE(message.find(file.string() + " line 3"), std::string::npos);
  EXPECT_NE(message.find("'setup_falling'"), std::string::npos);

  std::cout << "histogram: a delay item on a falling_edge group and a setup item on a setup_falling group\n";
  auto library = liberty::readLibrary(cases / "library.lib");
  message = vorcc::testing::errorOf([&] { arcClassOfItem("case_dff/tt/delay/CLK-QN/rise", library); });
  std::cout << "histogram: " << message << "\n";
  EXPECT_NE(message.find("'falling_edge'"), std::string::npos);
  message = vorcc::testing::errorOf([&] { checkClassOfItem("case_dff/tt/setup/CLK-EN/rise", library); });
  std::cout << "histogram: " << message << "\n";
  EXPECT_NE(message.find("'setup_falling'"), std::string::npos);
  EXPECT_THROW(arcClassIndex("nochange_high_high"), Error);
  EXPECT_FALSE(isTimingCheck("setup_falling"));
}

TEST(Histogram, AmbiguousPinPairFails) {
  auto library = liberty::readLibrary(cases / "library.lib");
  std::cout << "histogram: CLK to D holds setup_rising and hold_rising groups\n";
  std::string message = vorcc::testing::errorOf([&] { arcClassOfItem("case_dff/tt/delay/CLK-D/rise", library); });
  std::cout << "histogram: " << message << "\n";
  EXPECT_NE(message.find("ambiguous"), std::string::npos);
  EXPECT_THROW(arcErrors({ArcError{"case_dff/tt/delay/CLK-D/rise", 100, 100, 100, true}}, library), Error);

  std::cout << "histogram: TE_B to Z holds three_state_enable and three_state_disable groups\n";
  EXPECT_EQ(arcClassOfItem("case_ebuf/tt/delay/TE_B-Z/fall", library), "three_state_enable");
  EXPECT_EQ(arcClassOfItem("case_ebuf/tt/slew/A-Z~pos/rise/between", library), "combinational");
  EXPECT_EQ(arcClassOfItem("case_buf/tt/slew/A-X@B/fall", library), "combinational");

  std::cout << "histogram: a delay item on the min_pulse_width group of CLK\n";
  message = vorcc::testing::errorOf([&] { arcClassOfItem("case_dff/tt/delay/CLK-CLK/rise", library); });
  std::cout << "histogram: " << message << "\n";
  EXPECT_NE(message.find("min_pulse_width"), std::string::npos);

  std::cout << "histogram: a setup item on a pin pair with two setup groups, or none\n";
  EXPECT_THROW(checkClassOfItem("case_dff/tt/setup/CLK-SE/rise", library), Error);
  EXPECT_THROW(checkClassOfItem("case_dff/tt/setup/CLK-Q/rise", library), Error);
  EXPECT_THROW(checkClassOfItem("case_dff/tt/delay/CLK-D/rise", library), Error);

  std::cout << "histogram: an item of no pin pair, cell or group\n";
  EXPECT_THROW(arcClassOfItem("case_buf/tt/delay/AX/rise", library), Error);
  EXPECT_THROW(arcClassOfItem("case_nand/tt/delay/A-Y/rise", library), Error);
  EXPECT_THROW(arcClassOfItem("case_buf/tt/delay/B-X/rise", library), Error);
  EXPECT_THROW(arcClassOfItem("case_buf/tt/delay", library), Error);
}

TEST(Histogram, SmallCaseCountedPerClass) {
  std::cout << "histogram: reading the made-up signoff folder, library and bench\n";
  auto page = collectHistograms(cases / "signoff", cases / "library.lib", {cases / "spec"}, "the test case", "");
  ASSERT_EQ(page.sources.size(), 3u);
  const auto& kit = page.sources[0];
  const auto& arcs = page.sources[1];
  const auto& unseen = page.sources[2];
  const size_t kitSize = kitBins().size(), directSize = directBins().size();

  // Kit bins are below -30, [-30, -25), ..., [25, 30) and 30 and above, at indexes 0 to 13
  std::cout << "histogram: kit, combinational default groups +12, -3, +1, +35 and -40%\n";
  EXPECT_EQ(countsOf(kit, "combinational", 0), expected(kitSize, {{9, 1}, {6, 1}, {7, 1}, {13, 1}, {0, 1}}));
  expectFigures(kit, "combinational", 0, 5, 1, 12, -40, "case_buf A-X fall_transition");
  std::cout << "histogram: kit, combinational when groups -3 and +2%, counted apart\n";
  EXPECT_EQ(countsOf(kit, "combinational", 1), expected(kitSize, {{6, 1}, {7, 1}}));
  expectFigures(kit, "combinational", 1, 2, -0.5, 2.5, -3, "case_buf A-X@B cell_rise");
  std::cout << "histogram: kit, three_state_enable -21% and +25% on the edge of [25, 30)\n";
  EXPECT_EQ(countsOf(kit, "three_state_enable", 0), expected(kitSize, {{2, 1}, {12, 1}}));
  expectFigures(kit, "three_state_enable", 0, 2, 2, 23, 25, "case_ebuf TE_B-Z cell_rise");
  EXPECT_FALSE(kit.hasEntries("three_state_disable"));
  std::cout << "histogram: kit, rising_edge +4 and -12%, clear +7%\n";
  EXPECT_EQ(countsOf(kit, "rising_edge", 0), expected(kitSize, {{7, 1}, {4, 1}}));
  expectFigures(kit, "rising_edge", 0, 2, -4, 8, -12, "case_dff CLK-Q fall_transition");
  EXPECT_EQ(countsOf(kit, "clear", 0), expected(kitSize, {{8, 1}}));
  expectFigures(kit, "clear", 0, 1, 7, 7, 7, "case_dff RESET_B-Q cell_fall");
  std::cout << "histogram: kit, setup -10% and a negative hold 5 ps later than the kit's, +10%, in when groups\n";
  EXPECT_EQ(countsOf(kit, "setup_rising", 1), expected(kitSize, {{5, 1}}));
  EXPECT_EQ(countsOf(kit, "setup_rising", 0), expected(kitSize, {}));
  expectFigures(kit, "hold_rising", 1, 1, 10, 10, 10, "case_dff CLK-D@!SE fall_constraint");
  EXPECT_EQ(countsOf(kit, "hold_rising", 1), expected(kitSize, {{9, 1}}));
  std::cout << "histogram: kit, a negative recovery 10 ps earlier, -20%, removal +5%, pulse widths -20 and +10%\n";
  expectFigures(kit, "recovery_rising", 0, 1, -20, 20, -20, "case_dff CLK-RESET_B rise_constraint");
  EXPECT_EQ(countsOf(kit, "recovery_rising", 0), expected(kitSize, {{3, 1}}));
  EXPECT_EQ(countsOf(kit, "removal_rising", 0), expected(kitSize, {{8, 1}}));
  EXPECT_EQ(countsOf(kit, "min_pulse_width", 0), expected(kitSize, {{3, 1}, {9, 1}}));
  expectFigures(kit, "min_pulse_width", 0, 2, -5, 15, -20, "case_dff CLK-CLK rise_constraint");

  // Direct bins are below -6, [-6, -5), ..., [5, 6) and 6 and above, so [a, a + 1) is index a + 7
  std::cout << "histogram: signoff arcs, a delay +2% on the slowest state and a slew within its range\n";
  EXPECT_EQ(countsOf(arcs, "combinational", 0), expected(directSize, {{9, 1}, {7, 1}}));
  expectFigures(arcs, "combinational", 0, 2, 1, 1, 2, "case_buf/tt/delay/A-X/rise");
  std::cout << "histogram: signoff arcs, a when group's slew 10% below its range\n";
  EXPECT_EQ(countsOf(arcs, "combinational", 1), expected(directSize, {{0, 1}}));
  expectFigures(arcs, "combinational", 1, 1, -10, 10, -10, "case_buf/tt/slew/A-X@B/fall/between");
  std::cout << "histogram: signoff arcs, TE_B to Z as three_state_enable, -1.5%\n";
  EXPECT_EQ(countsOf(arcs, "three_state_enable", 0), expected(directSize, {{5, 1}}));
  expectFigures(arcs, "three_state_enable", 0, 1, -1.5, 1.5, -1.5, "case_ebuf/tt/delay/TE_B-Z/fall");
  std::cout << "histogram: signoff arcs, CLK to Q as rising_edge +3% and -3.23%, RESET_B to Q as clear -2%\n";
  EXPECT_EQ(countsOf(arcs, "rising_edge", 0), expected(directSize, {{10, 1}, {3, 1}}));
  expectFigures(arcs, "rising_edge", 0, 2, (3 - 200.0 / 62) / 2, (3 + 200.0 / 62) / 2, -200.0 / 62,
                "case_dff/tt/slew/CLK-Q/fall/between");
  EXPECT_EQ(countsOf(arcs, "clear", 0), expected(directSize, {{5, 1}}));
  expectFigures(arcs, "clear", 0, 1, -2, 2, -2, "case_dff/tt/delay/RESET_B-Q/fall");
  EXPECT_EQ(arcs.entries.size(), 7u);
  std::cout << "histogram: signoff arcs, the six check items give no entry and say where the direct errors are\n";
  for (const auto& arcClass : {"setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width"}) {
    EXPECT_FALSE(arcs.hasEntries(arcClass)) << arcClass;
    ASSERT_TRUE(arcs.emptyReasons.count(arcClass)) << arcClass;
    EXPECT_NE(arcs.emptyReasons.at(arcClass).find("under the unseen-point benches"), std::string::npos) << arcClass;
  }
  EXPECT_EQ(arcs.emptyReasons.at("recovery_rising").find("signoff judged 1 recovery_rising item (0 passed)"), 0u);
  EXPECT_EQ(arcs.emptyReasons.at("min_pulse_width").find("signoff judged 2 min_pulse_width items (2 passed)"), 0u);

  std::cout << "histogram: unseen, NLDM +1.5% and +7% in a when group, CCS -3.5%, the ccs grid row left out\n";
  EXPECT_EQ(unseen.entries.size(), 13u);
  EXPECT_EQ(countsOf(unseen, "combinational", 0), expected(directSize, {{8, 1}}));
  EXPECT_EQ(countsOf(unseen, "combinational", 1), expected(directSize, {{13, 1}}));
  EXPECT_EQ(countsOf(unseen, "combinational", 2), expected(directSize, {{3, 1}}));
  EXPECT_EQ(countsOf(unseen, "combinational", 3), expected(directSize, {}));
  expectFigures(unseen, "combinational", 2, 1, -3.5, 3.5, -3.5,
                "case_buf A to X, positive_unate, ccs delay rise at 0.05 ns and 0.002 pF");
  std::cout << "histogram: unseen, three_state_enable -2.5% and +4.5%\n";
  EXPECT_EQ(countsOf(unseen, "three_state_enable", 0), expected(directSize, {{4, 1}, {11, 1}}));
  expectFigures(unseen, "three_state_enable", 0, 2, 1, 3.5, 4.5,
                "case_ebuf TE_B to Z, negative_unate, nldm delay rise at 0.1 ns and 0.004 pF");
  EXPECT_NE(unseen.text.find("left out (1 rows"), std::string::npos);
  std::cout << "histogram: unseen, rising_edge NLDM +2% and CCS -1.5%, clear NLDM +5.26%\n";
  EXPECT_EQ(countsOf(unseen, "rising_edge", 0), expected(directSize, {{9, 1}}));
  EXPECT_EQ(countsOf(unseen, "rising_edge", 2), expected(directSize, {{5, 1}}));
  expectFigures(unseen, "clear", 0, 1, 1000.0 / 190, 1000.0 / 190, 1000.0 / 190,
                "case_dff RESET_B to Q, positive_unate, nldm delay fall at 0.2 ns and 0.01 pF");
  std::cout << "histogram: unseen, the checks in a column of their own: setup +3.125%, hold +1.25% on 40 ps, "
               "recovery -3%, removal 0%, pulse width +25%\n";
  EXPECT_EQ(unseen.seriesOf("setup_rising"), std::vector<std::string>{"check tables"});
  EXPECT_EQ(unseen.seriesOf("rising_edge").size(), 4u);
  EXPECT_EQ(countsOf(unseen, "setup_rising", 0), expected(directSize, {{10, 1}}));
  expectFigures(unseen, "setup_rising", 0, 1, 3.125, 3.125, 3.125,
                "case_dff CLK-D, setup_rising rise_constraint at CLK 0.05 ns and D 0.3 ns");
  expectFigures(unseen, "hold_rising", 0, 1, 1.25, 1.25, 1.25,
                "case_dff CLK-D, hold_rising fall_constraint at CLK 0.05 ns and D 0.3 ns");
  EXPECT_EQ(countsOf(unseen, "recovery_rising", 0), expected(directSize, {{4, 1}}));
  EXPECT_EQ(countsOf(unseen, "removal_rising", 0), expected(directSize, {{7, 1}}));
  expectFigures(unseen, "min_pulse_width", 0, 1, 25, 25, 25,
                "case_dff CLK-CLK, min_pulse_width fall_constraint at CLK 0.03 ns");
  EXPECT_EQ(countsOf(unseen, "min_pulse_width", 0), expected(directSize, {{13, 1}}));

  std::cout << "histogram: the page carries the run, the inputs and the expected figures\n";
  std::string text = histogramReport(page);
  EXPECT_NE(text.find("from the test case. It reads"), std::string::npos);
  EXPECT_NE(text.find((cases / "spec/unseen_case/tt/unseen_errors.csv").string()), std::string::npos);
  EXPECT_NE(text.find("| worst (%) | -40.00 | -3.00 |"), std::string::npos) << text;
  EXPECT_NE(text.find("| [25, 30) | 1 | 0 |"), std::string::npos) << text;
  EXPECT_NE(text.find("| median (%) | 1.00 | none | none | none |"), std::string::npos) << text;
  EXPECT_NE(text.find("No entries. signoff does not simulate three_state_disable groups"), std::string::npos);
  EXPECT_NE(text.find("### setup_rising\n\nNo entries. signoff judged 1 setup_rising item (1 passed)"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("### min_pulse_width\n\n| error (%) | check tables |\n"), std::string::npos) << text;
  EXPECT_NE(text.find("| worst (%) | 25.00 |"), std::string::npos) << text;
  std::cout << "histogram: the kit's empty three_state_disable class names the library that has the groups\n";
  EXPECT_NE(text.find("No entries. library.lib has three_state_disable groups, but the files of this section hold "
                      "no entry of them."),
            std::string::npos)
      << text;
}

TEST(Histogram, CheckItemIsNoDirectRunError) {
  auto library = liberty::readLibrary(cases / "library.lib");
  std::string head = R"({"checks":{"arcs":{"items":[)";
  std::string delay = R"({"name":"case_dff/tt/delay/CLK-Q/rise","status":"pass","table_ps":101,"ngspice_ps":[100]})";
  std::string setup =
      R"({"name":"case_dff/tt/setup/CLK-D/rise","status":"pass","text":"the table gives 90 ps; the cell works at 94 ps"})";
  std::cout << "histogram: a delay item and a setup item give one direct-run error\n";
  auto report = boost::json::parse(head + delay + "," + setup + "]}}}");
  auto errors = readArcErrors(report);
  ASSERT_EQ(errors.size(), 1u);
  auto checks = readCheckItems(report, library);
  ASSERT_EQ(checks.size(), 1u);
  EXPECT_EQ(checks[0].arcClass, "setup_rising");
  EXPECT_TRUE(checks[0].passed);
  auto source = arcErrors(errors, library, checks);
  ASSERT_EQ(source.entries.size(), 1u);
  EXPECT_EQ(source.entries[0].arcClass, "rising_edge");
  EXPECT_FALSE(source.hasEntries("setup_rising"));

  std::cout << "histogram: a setup item that carries a table and an ngspice figure fails\n";
  std::string figured =
      R"({"name":"case_dff/tt/setup/CLK-D/rise","status":"pass","table_ps":90,"ngspice_ps":[94]})";
  report = boost::json::parse(head + delay + "," + figured + "]}}}");
  std::string message = vorcc::testing::errorOf([&] { readCheckItems(report, library); });
  std::cout << "histogram: " << message << "\n";
  EXPECT_NE(message.find("case_dff/tt/setup/CLK-D/rise"), std::string::npos);
  EXPECT_THROW(readArcErrors(report), Error);

  std::cout << "histogram: a check item without a status, and a check of a class that is no timing check\n";
  report = boost::json::parse(head + R"({"name":"case_dff/tt/hold/CLK-D/rise","text":"works"}]}}})");
  EXPECT_THROW(readCheckItems(report, library), Error);
  EXPECT_THROW(arcErrors(errors, library, {CheckItem{"case_dff/tt/setup/CLK-D/rise", "rising_edge", true}}), Error);
  EXPECT_THROW(readCheckItems(boost::json::parse(R"({"checks":{}})"), library), Error);
}

TEST(Histogram, GarbledCheckRowFails) {
  auto file = cases / "garbled_check_unseen.csv";
  std::cout << "histogram: an unparsed direct value in the check row on line 3 of " << file.string() << "\n";
  std::string message = vorcc::testing::errorOf([&] { unseenErrors({file}); });
  std::cout << "histogram: " << message << "\n";
  EXPECT_NE(message.find(file.string() + " line 3"), std::string::npos);
  EXPECT_NE(message.find("-0.02ps"), std::string::npos);

  std::cout << "histogram: a check row of a delay class or a delay figure, and an nldm row of a check class\n";
  std::string header = "cell,pin,output,arc_class,group,model,figure,slew_ns,load_pf,model_ns,direct_ns,of_bound\n";
  message = vorcc::testing::errorOf([&] {
    readUnseenErrors(header + "d,CLK,Q,rising_edge,,check,rise_constraint,0.05,0.3,0.08,0.08,0\n", "inline");
  });
  std::cout << "histogram: " << message << "\n";
  EXPECT_NE(message.find("inline line 2"), std::string::npos);
  EXPECT_THROW(readUnseenErrors(header + "d,CLK,D,setup_rising,,check,delay rise,0.05,0.3,0.08,0.08,0\n", "inline"),
               Error);
  EXPECT_THROW(
      readUnseenErrors(header + "d,CLK,D,setup_rising,non_unate,nldm,rise_constraint,0.05,0.3,0.08,0.08,0\n", "inline"),
      Error);
  EXPECT_THROW(readUnseenErrors(header + "d,CLK,Q,rising_edge,non_unate,nldm,rise_constraint,0.05,0.3,0.08,0.08,0\n",
                                "inline"),
               Error);

  std::cout << "histogram: a check row read alone\n";
  auto read = readUnseenErrors(header + "d,CLK,D,hold_rising,,check,rise_constraint,0.05,0.3,-0.081,-0.08,0.25\n",
                               "inline");
  ASSERT_EQ(read.entries.size(), 1u);
  EXPECT_EQ(read.entries[0].arcClass, "hold_rising");
  EXPECT_EQ(read.entries[0].series, 0u);
  EXPECT_NEAR(read.entries[0].percent, -1.25, 1e-9);
  EXPECT_EQ(read.gridRows, 0u);
}

TEST(Histogram, CheckRowsWrittenByTheBenchReadBack) {
  std::cout << "histogram: a hold and a pulse width check written as the unseen bench writes them, then read\n";
  characterise::UnseenCheck hold{"D", "CLK", "hold_rising", false, 0.6195, 0.0323};
  characterise::UnseenCheck pulse{"CLK", "CLK", "min_pulse_width", true, 0, 0.1546};
  std::string text = characterise::unseenErrorsCsv(
      "case_dff", {characterise::compareUnseenCheck(hold, -0.0928, -0.0872),
                   characterise::compareUnseenCheck(pulse, 0.1825, 0.1736)});
  auto read = readUnseenErrors(text, "inline");
  ASSERT_EQ(read.entries.size(), 2u);
  EXPECT_EQ(read.entries[0].arcClass, "hold_rising");
  EXPECT_EQ(read.entries[0].series, 0u);
  EXPECT_NEAR(read.entries[0].percent, -5.6 / 87.2 * 100, 1e-6);
  EXPECT_EQ(read.entries[0].where, "case_dff CLK-D, hold_rising fall_constraint at CLK 0.6195 ns and D 0.0323 ns");
  EXPECT_NEAR(read.entries[1].percent, 8.9 / 173.6 * 100, 1e-6);
  EXPECT_EQ(read.entries[1].where, "case_dff CLK-CLK, min_pulse_width rise_constraint at CLK 0.1546 ns");
}

TEST(Histogram, EntryOutsideItsColumnsFails) {
  auto source = tinySource({{"setup_rising", 1, 0.5, "second column"}});
  source.checkSeries = {"check tables"};
  std::cout << "histogram: a check entry in column 1 of a source with one check column\n";
  HistogramPage page{"a test run", {"nothing"}, "", {source}};
  std::string message = vorcc::testing::errorOf([&] { histogramReport(page); });
  std::cout << "histogram: " << message << "\n";
  EXPECT_NE(message.find("no column 1 for setup_rising"), std::string::npos);
  source.checkSeries.clear();
  EXPECT_NO_THROW(histogramReport({"a test run", {"nothing"}, "", {source}}));
  source.entries = {{"falling_edge", 0, 0.5, "unknown"}};
  EXPECT_THROW(histogramReport({"a test run", {"nothing"}, "", {source}}), Error);
}

TEST(Histogram, WorstOfUnequalValuesInBothOrders) {
  ErrorEntry small{"combinational", 0, 3, "small"}, large{"combinational", 0, -4.5, "large"};
  std::cout << "histogram: +3% and -4.5%, either order, give -4.5%\n";
  for (const auto& entries : {std::vector<ErrorEntry>{small, large}, std::vector<ErrorEntry>{large, small}}) {
    auto figures = tinySource(entries).figures("combinational", 0);
    EXPECT_NEAR(figures.worst, -4.5, 1e-12);
    EXPECT_EQ(figures.worstWhere, "large");
    EXPECT_NEAR(figures.median, -0.75, 1e-12);
    EXPECT_NEAR(figures.medianMagnitude, 3.75, 1e-12);
  }
  std::cout << "histogram: +5.5% against -2% and 0%, in three orders\n";
  ErrorEntry positive{"combinational", 0, 5.5, "positive"}, negative{"combinational", 0, -2, "negative"},
      zero{"combinational", 0, 0, "zero"};
  for (const auto& entries : {std::vector<ErrorEntry>{positive, negative, zero},
                              std::vector<ErrorEntry>{zero, negative, positive},
                              std::vector<ErrorEntry>{negative, positive, zero}}) {
    auto figures = tinySource(entries).figures("combinational", 0);
    EXPECT_NEAR(figures.worst, 5.5, 1e-12);
    EXPECT_EQ(figures.worstWhere, "positive");
    EXPECT_NEAR(figures.median, 0, 1e-12);
    EXPECT_NEAR(figures.medianMagnitude, 2, 1e-12);
  }
}

TEST(Histogram, GnuplotDrawsAPicture) {
  auto folder = vorcc::testing::freshRunFolder();
  auto source = tinySource({{"combinational", 0, 0.5, "a"}, {"combinational", 1, -7, "b"},
                            {"three_state_enable", 0, 2.5, "c"}, {"hold_rising", 0, -1.5, "d"}});
  source.checkSeries = {"check tables"};
  std::cout << "histogram: gnuplot on a tiny input, a check class with one column, other classes left empty\n";
  auto picture = drawHistograms(source, folder);
  std::cout << "histogram: wrote " << picture.string() << "\n";
  ASSERT_TRUE(fs::exists(picture));
  EXPECT_GT(fs::file_size(picture), 0u);
  EXPECT_EQ(spice::readText(picture).substr(1, 3), "PNG");
  EXPECT_TRUE(fs::exists(folder / "tiny.dat"));
  EXPECT_TRUE(fs::exists(folder / "tiny.gp"));
  std::string script = spice::readText(folder / "tiny.gp");
  EXPECT_NE(script.find("set multiplot layout 10,1"), std::string::npos) << script;
  EXPECT_NE(script.find("index 6 using 3:xtic(2) title \"check tables\"\n"), std::string::npos) << script;

  std::cout << "histogram: a gnuplot that fails, then none on PATH\n";
  auto fake = folder / "fake";
  fs::create_directories(fake);
  spice::writeText(fake / "gnuplot", "#!/bin/sh\necho 'refused' >&2\nexit 1\n");
  fs::permissions(fake / "gnuplot", fs::perms::owner_all);
  std::string path = std::getenv("PATH");
  struct RestorePath {
    std::string value;
    ~RestorePath() { setenv("PATH", value.c_str(), 1); }
  } restore{path};
  setenv("PATH", (fake.string() + ":" + path).c_str(), 1);
  std::string message = vorcc::testing::errorOf([&] { drawHistograms(source, folder); });
  std::cout << "histogram: " << message << "\n";
  EXPECT_NE(message.find("gnuplot failed"), std::string::npos);
  EXPECT_NE(message.find("refused"), std::string::npos);
  EXPECT_FALSE(fs::exists(picture));
  setenv("PATH", (folder / "empty").c_str(), 1);
  message = vorcc::testing::errorOf([&] { drawHistograms(source, folder); });
  std::cout << "histogram: " << message << "\n";
  EXPECT_NE(message.find("gnuplot is not installed"), std::string::npos);
}

TEST(Histogram, DirectErrorTakesFortyPicosecondsAtLeast) {
  std::cout << "histogram: a direct-run error is a share of the larger of the reference and 40 ps\n";
  EXPECT_NEAR(directError(44.1, 42), 5, 1e-9);
  EXPECT_NEAR(directError(42, 40), 5, 1e-9);
  EXPECT_NEAR(directError(22, 20), 5, 1e-9);
  EXPECT_NEAR(directError(-89, -91), 200.0 / 91, 1e-9);
  EXPECT_NEAR(directError(-19, -21), 5, 1e-9);
  EXPECT_NEAR(directError(-1, 1), -5, 1e-9);
  EXPECT_NEAR(directError(38, 40), -5, 1e-9);
  EXPECT_THROW(directError(std::nan(""), 40), Error);
  EXPECT_THROW(directError(40, INFINITY), Error);

  std::cout << "histogram: a zero or negative direct delay is read\n";
  std::string header = "cell,pin,output,arc_class,group,model,figure,slew_ns,load_pf,model_ns,direct_ns,of_bound\n";
  auto read = readUnseenErrors(
      header + "a,TE_B,Z,three_state_disable,positive_unate,nldm,delay fall,1.3,0.01,-0.019,-0.021,1\n", "inline");
  ASSERT_EQ(read.entries.size(), 1u);
  EXPECT_NEAR(read.entries[0].percent, 5, 1e-9);
}
