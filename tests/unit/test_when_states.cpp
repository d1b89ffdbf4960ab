// Side states against the kit
#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <iostream>

#include "common/error.h"
#include "liberty/reader.h"
#include "report/when_states.h"
#include "spice/hash.h"
#include "test_support.h"

using namespace vorcc;
using namespace vorcc::report;

namespace {

const std::filesystem::path cases = std::filesystem::path(VORCC_SOURCE_DIR) / "tests/cases/report";

const liberty::CellModel& kitCell() {
  static const liberty::LibraryModel library = readKitCells(cases / "when_states_kit.lib", {"case_aoi"});
  return library.cell("case_aoi");
}

boost::json::object fixture() { return readJsonObject(cases / "case_aoi.json"); }

boost::json::object& arcItem(boost::json::object& result, size_t index) {
  return result["arcs"].as_array()[index].as_object();
}

GroupErrors group(const std::string& when, double overall) {
  GroupErrors errors;
  errors.group = when;
  errors.overall = overall;
  return errors;
}

}  // namespace

TEST(WhenStates, MedianOverTheKitGrid) {
  std::cout << "when-states: medians over odd and even kit grids\n";
  auto cell = compareWithKit(fixture(), kitCell());
  ASSERT_EQ(cell.arcs.size(), 2u);

  // Check nine kit entries, an odd count
  const auto& odd = cell.arcs[0];
  EXPECT_EQ(odd.pin, "A");
  EXPECT_NEAR(odd.defaults.medians[0], 5, 1e-9);
  EXPECT_NEAR(odd.defaults.medians[1], 2, 1e-9);
  EXPECT_NEAR(odd.defaults.medians[2], 5, 1e-9);
  EXPECT_NEAR(odd.defaults.medians[3], 0.5, 1e-9);
  EXPECT_NEAR(odd.defaults.overall, 2, 1e-9);

  // Check four kit entries, an even count
  const auto& even = cell.arcs[1];
  EXPECT_EQ(even.pin, "C");
  EXPECT_NEAR(even.defaults.medians[0], 3, 1e-9);
  EXPECT_NEAR(even.defaults.medians[2], 2, 1e-9);
  EXPECT_NEAR(even.defaults.overall, 2, 1e-9);
  ASSERT_EQ(even.states.size(), 3u);
  EXPECT_NEAR(even.states[1].medians[0], 2.5, 1e-9);
  EXPECT_NEAR(even.states[1].overall, 2, 1e-9);
}

TEST(WhenStates, ComparesAtTheKitPointsOnly) {
  std::cout << "when-states: the own grid's extra points do not enter\n";
  liberty::Table2 kit{{0.01, 1}, {0.001, 0.1}, {{1, 2}, {3, 4}}};
  liberty::Table2 own{{0.01, 0.5, 1}, {0.001, 0.05, 0.1}, {{1.1, 50, 2.2}, {50, 50, 50}, {2.7, 50, 4}}};
  auto errors = errorsAtKitPoints(own, kit);
  ASSERT_EQ(errors.size(), 4u);
  EXPECT_NEAR(errors[0], 10, 1e-9);
  EXPECT_NEAR(errors[1], 10, 1e-9);
  EXPECT_NEAR(errors[2], 10, 1e-9);
  EXPECT_NEAR(errors[3], 0, 1e-9);

  // Accept an own axis that differs from the kit's in the last bits
  liberty::Table2 close = own;
  close.index1[0] = 0.01 * (1 + 1e-13);
  EXPECT_NEAR(errorsAtKitPoints(close, kit)[0], 10, 1e-6);

  std::cout << "when-states: a kit point past the own grid fails\n";
  liberty::Table2 narrow{{0.01, 0.5}, {0.001, 0.1}, {{1, 2}, {3, 4}}};
  EXPECT_NE(vorcc::testing::errorOf([&] { errorsAtKitPoints(narrow, kit); }).find("outside the vorcc grid"),
            std::string::npos);
  liberty::Table2 zero = kit;
  zero.values[1][1] = 0;
  EXPECT_THROW(errorsAtKitPoints(own, zero), Error);
}

TEST(WhenStates, ClosestStateEitherOrder) {
  std::cout << "when-states: the closest state with unequal medians, both orders\n";
  EXPECT_EQ(closestState({group("A&!B", 4), group("!A&B", 2)}), 1u);
  EXPECT_EQ(closestState({group("!A&B", 2), group("A&!B", 4)}), 0u);

  auto cell = compareWithKit(fixture(), kitCell());
  const auto& arc = cell.arcs[1];
  EXPECT_EQ(arc.states[arc.closest].group, "!A&B");

  auto reversed = fixture();
  auto& states = arcItem(reversed, 1)["state_tables"].as_array();
  std::reverse(states.begin(), states.end());
  const auto& swapped = compareWithKit(reversed, kitCell()).arcs[1];
  EXPECT_EQ(swapped.states[swapped.closest].group, "!A&B");
  EXPECT_THROW(closestState({}), Error);
}

TEST(WhenStates, TieGoesToTheFirstWhen) {
  std::cout << "when-states: a tie goes to the when that sorts first, in either order\n";
  EXPECT_EQ(closestState({group("A&!B", 2), group("!A&B", 2), group("!A&!B", 3)}), 1u);
  EXPECT_EQ(closestState({group("!A&!B", 3), group("!A&B", 2), group("A&!B", 2)}), 1u);
  EXPECT_EQ(closestState({group("!A&B", 2), group("A&!B", 2)}), 0u);
}

TEST(WhenStates, MissingKitArcOrTableFails) {
  std::cout << "when-states: a result arc without a kit timing group fails\n";
  auto result = fixture();
  arcItem(result, 1)["sense"] = "positive_unate";
  EXPECT_NE(vorcc::testing::errorOf([&] { compareWithKit(result, kitCell()); }).find("C to Y (positive_unate)"),
            std::string::npos);

  result = fixture();
  arcItem(result, 0)["pin"] = "B";
  EXPECT_NE(vorcc::testing::errorOf([&] { compareWithKit(result, kitCell()); }).find("B to Y"), std::string::npos);

  std::cout << "when-states: a kit group without fall_transition fails\n";
  liberty::CellModel kit = kitCell();
  kit.arcs[0].fallTransition.reset();
  EXPECT_NE(vorcc::testing::errorOf([&] { compareWithKit(fixture(), kit); }).find("no fall_transition"), std::string::npos);

  std::cout << "when-states: a conditional kit group is not taken for the default\n";
  kit = kitCell();
  kit.arcs[0].when = "B&!C";
  EXPECT_THROW(compareWithKit(fixture(), kit), Error);
}

TEST(WhenStates, GarbledOrMissingResultFails) {
  std::cout << "when-states: a missing table, short row, text entry or missing key fails\n";
  auto result = fixture();
  arcItem(result, 0).erase("cell_fall");
  EXPECT_NE(vorcc::testing::errorOf([&] { compareWithKit(result, kitCell()); }).find("no cell_fall"), std::string::npos);

  result = fixture();
  arcItem(result, 1)["state_tables"].as_array()[2].as_object()["rise_transition"].as_array()[1].as_array().pop_back();
  EXPECT_NE(vorcc::testing::errorOf([&] { compareWithKit(result, kitCell()); }).find("when A&!B rise_transition"),
            std::string::npos);

  result = fixture();
  arcItem(result, 0)["fall_transition"].as_array()[0].as_array()[0] = "0.01";
  EXPECT_THROW(compareWithKit(result, kitCell()), Error);

  result = fixture();
  arcItem(result, 1).erase("state_tables");
  EXPECT_THROW(compareWithKit(result, kitCell()), Error);

  result = fixture();
  arcItem(result, 1)["state_tables"] = boost::json::array();
  EXPECT_THROW(compareWithKit(result, kitCell()), Error);

  result = fixture();
  arcItem(result, 0).erase("index_2");
  EXPECT_THROW(compareWithKit(result, kitCell()), Error);

  result = fixture();
  result["status"] = "fail";
  EXPECT_THROW(compareWithKit(result, kitCell()), Error);
  result["status"] = "unknown";
  result["failure"] = "case_aoi: arc C to Y misses the midpoint bound";
  EXPECT_THROW(compareWithKit(result, kitCell()), Error);

  std::cout << "when-states: a missing or garbled result file fails\n";
  auto folder = vorcc::testing::freshRunFolder();
  EXPECT_THROW(readJsonObject(folder / "absent.json"), Error);
  spice::writeText(folder / "garbled.json", "{\"cell\": \"case_aoi\", \"arcs\": [");
  EXPECT_THROW(readJsonObject(folder / "garbled.json"), Error);
}

TEST(WhenStates, KitWithAnInternalPinIsRead) {
  std::cout << "when-states: a kit whose other cell has an internal pin without capacitance\n";
  auto library = readKitCells(cases / "when_states_kit.lib", {"case_aoi"});
  EXPECT_EQ(library.cell("case_aoi").arcs.size(), 2u);
  EXPECT_DOUBLE_EQ(library.timeUnitNs, 1);
  EXPECT_DOUBLE_EQ(library.capacitanceUnitPf, 1);
  EXPECT_THROW(readKitCells(cases / "when_states_kit.lib", {"case_nand"}).cell("case_nand"), Error);
  EXPECT_THROW(readKitCells(cases / "absent.lib", {"case_aoi"}), Error);
}

TEST(WhenStates, PageNamesTheRun) {
  std::cout << "when-states: the page names the run and gives two decimals\n";
  auto run = readJsonObject(cases / "run.json");
  auto page = whenStatesReport(run, "when_states_kit.lib", {compareWithKit(fixture(), kitCell())});
  EXPECT_EQ(page.rfind("# ", 0), 0u);
  EXPECT_NE(page.find("This page is written by `vorcc report when-states`"), std::string::npos);
  EXPECT_NE(page.find("0123abc, 2026-01-01 00:00 UTC"), std::string::npos);
  EXPECT_NE(page.find("| A to Y | negative_unate | default | 5.00 | 2.00 | 5.00 | 0.50 |"), std::string::npos);
  EXPECT_NE(page.find("| C to Y | negative_unate | !A&B | 2.50 | 2.00 | 2.00 | 2.00 |"), std::string::npos);
  EXPECT_NE(page.find("| C to Y | negative_unate | !A&B | 2.00 | 2.00 |"), std::string::npos);

  std::cout << "when-states: a failed cell is compared and its failure quoted\n";
  auto failed = fixture();
  failed["status"] = "fail";
  failed["failure"] = "case_aoi: arc C to Y misses the midpoint bound";
  auto failedPage = whenStatesReport(run, "when_states_kit.lib", {compareWithKit(failed, kitCell())});
  EXPECT_NE(failedPage.find("> case_aoi: arc C to Y misses the midpoint bound"), std::string::npos);
  EXPECT_NE(failedPage.find("| C to Y | negative_unate | !A&B | 2.00 | 2.00 |"), std::string::npos);
  EXPECT_EQ(page.find("failed"), std::string::npos);

  run.erase("commit");
  EXPECT_THROW(whenStatesReport(run, "when_states_kit.lib", {compareWithKit(fixture(), kitCell())}), Error);
}
