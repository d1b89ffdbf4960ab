// Truth table check tests
#include <gtest/gtest.h>

#include "test_support.h"

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "characterise/cell.h"
#include "characterise/characterise.h"
#include "common/error.h"
#include "liberty/header.h"
#include "liberty/writer.h"
#include "spice/hash.h"
#include "spice/model_setup.h"

using vorcc::Error;
using namespace vorcc::characterise;
namespace fs = std::filesystem;
namespace spice = vorcc::spice;

namespace {

using vorcc::testing::errorOf;
using vorcc::testing::freshRunFolder;
using vorcc::testing::kitSubckt;
using vorcc::testing::missingTools;

const fs::path sourceFolder = VORCC_SOURCE_DIR;
constexpr double vdd = 1.8;

// Build a nand2 with a second output copying A
CellSpec twoOutputCell() {
  CellSpec cell;
  cell.name = "nand_and_copy";
  cell.inputs = {"A", "B"};
  cell.outputs.push_back({"Y", Function("!(A&B)"), std::nullopt});
  cell.outputs.push_back({"Z", Function("A"), std::nullopt});
  return cell;
}

std::vector<std::map<std::string, bool>> vectors() {
  return {{{"A", false}, {"B", false}}, {{"A", false}, {"B", true}}, {{"A", true}, {"B", false}}, {{"A", true}, {"B", true}}};
}

// Give each output the rail its function picks
std::vector<std::map<std::string, double>> agreeingVolts(const CellSpec& cell) {
  std::vector<std::map<std::string, double>> volts;
  for (const auto& vector : vectors()) {
    std::map<std::string, double> row;
    for (const auto& output : cell.outputs) row[output.name] = output.function.evaluate(vector) ? vdd : 0;
    volts.push_back(row);
  }
  return volts;
}

// Check a message names the row
bool namesRow(const std::string& message, const std::string& when) {
  return message.find("at " + when + " ") != std::string::npos || message.find("at " + when + ",") != std::string::npos;
}

}

TEST(TruthTable, AgreeingLevelsPass) {
  std::cout << "truth table: rail levels that match both functions\n";
  CellSpec cell = twoOutputCell();
  EXPECT_NO_THROW(checkTruthTable(cell, vectors(), agreeingVolts(cell), vdd));

  // Move every level just inside 10% and 90% of the supply
  auto volts = agreeingVolts(cell);
  for (auto& row : volts)
    for (auto& [name, value] : row) value = value > 0 ? 0.9 * vdd + 0.001 : 0.1 * vdd - 0.001;
  EXPECT_NO_THROW(checkTruthTable(cell, vectors(), volts, vdd));
}

TEST(TruthTable, DisagreeingRowThrowsNamingIt) {
  std::cout << "truth table: one row against the function\n";
  CellSpec cell = twoOutputCell();
  auto volts = agreeingVolts(cell);
  volts[2]["Y"] = 0;
  std::string message = errorOf([&] { checkTruthTable(cell, vectors(), volts, vdd); });
  std::cout << "  " << message << "\n";
  ASSERT_FALSE(message.empty());
  EXPECT_TRUE(namesRow(message, "A&!B")) << message;
  EXPECT_NE(message.find("Y"), std::string::npos) << message;

  // Break the first and the last row
  volts = agreeingVolts(cell);
  volts[0]["Z"] = vdd;
  message = errorOf([&] { checkTruthTable(cell, vectors(), volts, vdd); });
  EXPECT_TRUE(namesRow(message, "!A&!B")) << message;
  volts = agreeingVolts(cell);
  volts[3]["Y"] = vdd;
  message = errorOf([&] { checkTruthTable(cell, vectors(), volts, vdd); });
  EXPECT_TRUE(namesRow(message, "A&B")) << message;
}

TEST(TruthTable, UndecidedLevelThrows) {
  std::cout << "truth table: mid-rail and just past each threshold\n";
  CellSpec cell = twoOutputCell();
  for (double level : {0.5 * vdd, 0.9 * vdd - 0.001, 0.1 * vdd + 0.001, std::nan("")}) {
    auto volts = agreeingVolts(cell);
    volts[1]["Y"] = level;
    std::string message = errorOf([&] { checkTruthTable(cell, vectors(), volts, vdd); });
    std::cout << "  Y at " << level << " V: " << (message.empty() ? "ACCEPTED" : message) << "\n";
    EXPECT_TRUE(namesRow(message, "!A&B")) << level << " V: " << message;
  }
}

TEST(TruthTable, MissingOutputOrRowThrows) {
  std::cout << "truth table: a missing output, a missing row and no rows\n";
  CellSpec cell = twoOutputCell();
  auto volts = agreeingVolts(cell);
  volts[3].erase("Z");
  std::string message = errorOf([&] { checkTruthTable(cell, vectors(), volts, vdd); });
  std::cout << "  " << message << "\n";
  EXPECT_NE(message.find("Z"), std::string::npos) << message;

  volts = agreeingVolts(cell);
  volts.pop_back();
  EXPECT_THROW(checkTruthTable(cell, vectors(), volts, vdd), Error);
  EXPECT_THROW(checkTruthTable(cell, {}, {}, vdd), Error);
}

TEST(TruthTable, WrongDescriptionFailsInNgspice) {
  const std::string missing = missingTools();
  ASSERT_TRUE(missing.empty()) << missing;
  fs::path folder = freshRunFolder();

  // Describe clkbuf_8 as an inverter, next to a true inv_1
  const std::string buffer = "sky130_fd_sc_hd__clkbuf_8", inverter = "sky130_fd_sc_hd__inv_1";
  fs::path netlists = folder / "netlists";
  for (const auto& cell : {buffer, inverter}) spice::writeText(netlists / (cell + ".spice"), kitSubckt(cell));

  Settings settings;
  settings.setup = spice::ModelSetup::forCorner("tt");
  settings.grid = [](const std::string&, const std::string&, const std::string&) {
    return Grid{{0.05, 0.5}, {0.001, 0.01}};
  };
  settings.decks = sourceFolder / "decks";
  settings.cells = sourceFolder / "tests/cases/cells";
  settings.netlists = netlists;
  settings.lef = fs::path(std::getenv("PDK_ROOT")) / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef";
  settings.runs = folder / "runs";
  settings.cache = folder / "cache";
  settings.jobs = 2;
  settings.passes = 0;

  std::cout << "characterise: " << buffer << " as \"!A\" and " << inverter << " as \"!A\", 2x2 grid, no refinement\n";
  spice::RunStatistics statistics;
  auto results = characterise({buffer, inverter}, settings, &statistics);
  std::cout << "characterise: " << statistics.simulated << " points simulated in " << statistics.runs << " runs\n";
  ASSERT_EQ(results.size(), 2u);
  for (const auto& result : results)
    std::cout << "  " << result.spec.name << ": " << (result.failure.empty() ? "passed" : result.failure) << "\n";

  // Check the buffer fails its truth table and writes no Liberty
  const CellResult& wrong = results[0];
  ASSERT_EQ(wrong.spec.name, buffer);
  ASSERT_FALSE(wrong.failure.empty()) << "a buffer described as \"!A\" passed";
  EXPECT_NE(wrong.failure.find("truth table"), std::string::npos) << "failure does not name the truth table: " << wrong.failure;
  EXPECT_NE(wrong.failure.find("\"!A\""), std::string::npos) << wrong.failure;
  EXPECT_NE(wrong.failure.find(" X "), std::string::npos) << wrong.failure;
  for (const auto& arc : wrong.arcs) EXPECT_TRUE(arc.all.cellRise.values.empty()) << arc.arc.pin;
  vorcc::liberty::HeaderInfo header;
  std::string message = errorOf([&] { vorcc::liberty::writeCell(vorcc::characterise::libertyCell(wrong), header); });
  std::cout << "  writeCell: " << message << "\n";
  EXPECT_FALSE(message.empty()) << "writeCell wrote a cell that failed";
  EXPECT_EQ(vorcc::characterise::resultJson(wrong).at("status").as_string(), "fail");

  // Check the inverter gets past its truth table
  const CellResult& right = results[1];
  ASSERT_EQ(right.spec.name, inverter);
  EXPECT_EQ(right.failure.find("function"), std::string::npos) << right.failure;
  EXPECT_EQ(right.failure.find("truth table"), std::string::npos) << right.failure;
  if (!HasFailure()) fs::remove_all(folder);
}
