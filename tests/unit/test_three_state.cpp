// ebufn_4 three-state output
#include <gtest/gtest.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "characterise/characterise.h"
#include "common/error.h"
#include "liberty/header.h"
#include "liberty/reader.h"
#include "spice/hash.h"
#include "spice/model_setup.h"
#include "spice/template.h"
#include "test_support.h"

using namespace vorcc;
namespace fs = std::filesystem;

namespace {

const std::string cellName = "sky130_fd_sc_hd__ebufn_4";
const fs::path source = VORCC_SOURCE_DIR;
const fs::path cases = source / "tests/cases/three_state";

struct Library {
  liberty::HeaderInfo header;
  liberty::LibraryModel model;
};

// Read the committed cell file, a library of its own, and the kit's header
Library readCommitted() {
  fs::path kit = liberty::kitLiberty("sky130hd", "tt");
  std::cout << "three-state: reading lib/cells/tt/" << cellName << ".lib\n";
  Library library;
  library.header = liberty::readKitHeader(kit, {cellName});
  library.model = liberty::readLibrary(source / "lib/cells/tt" / (cellName + ".lib"));
  return library;
}

const liberty::TimingArc& groupOf(const liberty::CellModel& model, const std::string& type) {
  const liberty::TimingArc* found = nullptr;
  for (const auto& timing : model.arcs) {
    if (timing.relatedPin != "TE_B" || timing.pin != "Z" || timing.timingType != type) continue;
    if (found) throw Error("two " + type + " groups of TE_B to Z");
    found = &timing;
  }
  if (!found) throw Error("no " + type + " group of TE_B to Z");
  return *found;
}

std::map<std::string, characterise::PinCapacitance> ownOf(const liberty::CellModel& model) {
  const auto& pin = model.pin("Z");
  return {{"Z", {pin.riseCapacitance, pin.fallCapacitance}}};
}

fs::path extractedNetlist() { return source / "build/extracted" / (cellName + ".spice"); }

characterise::Settings settingsFor(const fs::path& folder, const fs::path& decks, const liberty::HeaderInfo& header) {
  characterise::Settings settings;
  settings.setup = spice::ModelSetup::forCorner("tt");
  settings.decks = decks;
  settings.cells = source / "cells";
  settings.netlistFile = extractedNetlist();
  settings.runs = folder / "runs";
  settings.cache = folder / "cache";
  settings.jobs = 2;
  settings.thresholds = characterise::thresholdsOf(header);
  return settings;
}

// Copy the deck templates, one of them replaced by a variant
fs::path decksWith(const fs::path& folder, const std::string& file, const fs::path& variant) {
  fs::create_directories(folder);
  for (const auto& entry : fs::directory_iterator(source / "decks"))
    if (entry.path().extension() == ".sp") fs::copy_file(entry.path(), folder / entry.path().filename());
  if (!fs::exists(folder / file)) throw Error("decks hold no " + file);
  fs::copy_file(variant, folder / file, fs::copy_options::overwrite_existing);
  return folder;
}

size_t arcOfType(const characterise::DirectArcs& direct, characterise::TimingType type) {
  for (size_t a = 0; a < direct.arcs.size(); ++a)
    if (direct.arcs[a].type == type) return a;
  throw Error(std::string("direct runs hold no ") + characterise::timingTypeName(type) + " arc");
}

std::string loadName(double loadPf) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "_l%.6g", loadPf);
  return buffer;
}

// Lines of a runner failure that name a point and a deck
std::vector<std::string> failedLines(const std::string& message, const std::string& idPart) {
  std::vector<std::string> lines;
  std::istringstream text(message);
  for (std::string line; std::getline(text, line);)
    if (line.find(idPart) != std::string::npos && line.find("(deck ") != std::string::npos) lines.push_back(line);
  return lines;
}

// Path of the first "(deck PATH)" in a message, or an empty path
fs::path namedDeck(const std::string& message) {
  size_t start = message.find("(deck ");
  if (start == std::string::npos) return {};
  start += 6;
  size_t end = message.find(')', start);
  if (end == std::string::npos) return {};
  return message.substr(start, end - start);
}

std::string lineReplaced(const std::string& text, const std::string& prefix, const std::string& replacement) {
  std::istringstream lines(text);
  std::string out;
  int found = 0;
  for (std::string line; std::getline(lines, line);) {
    if (line.rfind(prefix, 0) == 0) {
      ++found;
      if (!replacement.empty()) out += replacement + "\n";
      continue;
    }
    out += line + "\n";
  }
  if (found != 1) throw Error("the disable deck holds " + std::to_string(found) + " lines starting " + prefix);
  return out;
}

// Hand range of a three_state_disable table from the pull resistor. After
// release the output decays through R toward the pull rail, so a move of m
// volts from V0 takes R C ln(d / (d - m)), d being V0's distance from that
// rail. V0 comes from one operating point with the driver on.
struct DisableHand {
  double slope = 0, slopeLow = 0, slopeHigh = 0;  // ohm
  double entry = 0, entryLow = 0, entryHigh = 0;  // ns, at the largest load
  bool slopePasses() const { return slope >= slopeLow && slope <= slopeHigh; }
  bool entryPasses() const { return entry >= entryLow && entry <= entryHigh; }
};

// The table's slope over its last load interval and its largest entry
// against the RC decay through the pull resistor, from a start that lies
// distance volts from the pull's rail
DisableHand disableHand(const liberty::Table2& table, size_t row, const characterise::DisableDeck& deck, double vdd,
                        double distance, double widen) {
  table.check();
  size_t n = table.index2.size();
  if (n < 2 || row >= table.values.size()) throw Error("disable table too small for a slope");
  double move = deck.move * vdd;
  if (!(distance > move) || distance > vdd) throw Error("the driven level leaves no room for the move");
  const auto& values = table.values[row];
  double k = std::log(distance / (distance - move));
  double largest = table.index2[n - 1];

  // Slope of the last load interval against R k
  DisableHand hand;
  hand.slope = (values[n - 1] - values[n - 2]) / (table.index2[n - 1] - table.index2[n - 2]) * 1e3;
  hand.slopeLow = (1 - widen) * deck.pullOhm * k;
  hand.slopeHigh = (1 + widen) * deck.pullOhm * k;

  // Largest entry against R C k and at most the smallest entry's release
  hand.entry = values[n - 1];
  hand.entryLow = (1 - widen) * deck.pullOhm * largest * k * 1e-3;
  hand.entryHigh = (1 + widen) * (deck.pullOhm * largest * k * 1e-3 + std::max(values[0], 0.0));
  return hand;
}

// Z's level with the driver on against the pull resistor, from one operating point
double drivenLevel(bool aHigh, const characterise::DisableDeck& deck) {
  auto setup = spice::ModelSetup::forCorner("tt");
  auto ports = characterise::subcktPorts(spice::readText(extractedNetlist()), cellName);
  std::string instance = "Xdut";
  for (const auto& port : ports) instance += " " + port;
  std::string text = "* ebufn_4 Z driven against the pull resistor\n" + setup.headerText(source / "decks") + "\n" +
                     ".include " + extractedNetlist().string() + "\n" +
                     "Vvpwr VPWR 0 " + spice::spiceNumber(setup.vdd) + "\nVvpb VPB 0 " +
                     spice::spiceNumber(setup.vdd) + "\nVvgnd VGND 0 0\nVvnb VNB 0 0\n" +
                     "Va A 0 " + spice::spiceNumber(aHigh ? setup.vdd : 0) + "\nVte TE_B 0 0\n" +
                     "Rpull Z pull " + spice::spiceNumber(deck.pullOhm) + "\nVpull pull 0 " +
                     spice::spiceNumber(aHigh ? 0 : setup.vdd) + "\n" + instance + " " + cellName +
                     "\n.control\nop\necho \"zlevel $&v(Z)\"\nquit\n.endc\n.end\n";
  fs::path folder = vorcc::testing::freshRunFolder() / (aHigh ? "high" : "low");
  fs::create_directories(folder);
  spice::writeText(folder / "level.sp", text);
  std::string command = "cd '" + folder.string() + "' && OMP_NUM_THREADS=1 ngspice -b level.sp > console.txt 2>&1";
  if (std::system(command.c_str()) != 0) throw Error("ngspice failed, see " + (folder / "console.txt").string());
  std::istringstream lines(spice::readText(folder / "console.txt"));
  double level = std::nan("");
  for (std::string line; std::getline(lines, line);) {
    if (line.rfind("zlevel ", 0) != 0) continue;
    size_t used = 0;
    std::string value = line.substr(7);
    level = std::stod(value, &used);
    if (used != value.size()) throw Error("unparsed line: " + line);
  }
  if (!std::isfinite(level)) throw Error("no level of Z in " + (folder / "console.txt").string());
  return level;
}

liberty::Table2 scaled(liberty::Table2 table, double factor) {
  for (auto& row : table.values)
    for (double& value : row) value *= factor;
  return table;
}

// Small-signal capacitance of Z at each bias, by A level, from the lines
// "zcap A BIAS C" of the deck's echo; anything else about zcap is refused
std::vector<std::vector<double>> parseSmallSignal(const std::string& console, size_t biases) {
  std::vector<std::vector<double>> values(2, std::vector<double>(biases, std::nan("")));
  std::istringstream lines(console);
  for (std::string line; std::getline(lines, line);) {
    std::string lower = line;
    std::transform(lower.begin(), lower.end(), lower.begin(), ::tolower);
    if (lower.find("error") != std::string::npos) throw Error("ngspice: " + line);
    if (line.rfind("zcap", 0) != 0) continue;
    std::istringstream words(line);
    std::vector<std::string> tokens;
    for (std::string word; words >> word;) tokens.push_back(word);
    if (tokens.size() != 4 || tokens[0] != "zcap") throw Error("unparsed line: " + line);
    size_t used = 0;
    int level = -1, bias = -1;
    double value = std::nan("");
    try {
      level = std::stoi(tokens[1], &used);
      if (used != tokens[1].size()) throw Error("");
      bias = std::stoi(tokens[2], &used);
      if (used != tokens[2].size()) throw Error("");
      value = std::stod(tokens[3], &used);
      if (used != tokens[3].size()) throw Error("");
    } catch (const std::exception&) {
      throw Error("unparsed line: " + line);
    }
    if (level < 0 || level > 1 || bias < 0 || size_t(bias) >= biases) throw Error("point out of range: " + line);
    if (!std::isnan(values[level][bias])) throw Error("point given twice: " + line);
    if (!std::isfinite(value) || !(value > 0)) throw Error("no positive capacitance: " + line);
    values[level][bias] = value;
  }
  for (size_t level = 0; level < 2; ++level)
    for (size_t bias = 0; bias < biases; ++bias)
      if (std::isnan(values[level][bias]))
        throw Error("no capacitance at A=" + std::to_string(level) + " bias " + std::to_string(bias));
  return values;
}

double trapezoidMean(const std::vector<double>& values) {
  double sum = 0;
  for (size_t i = 0; i + 1 < values.size(); ++i) sum += 0.5 * (values[i] + values[i + 1]);
  return sum / (values.size() - 1);
}

bool withinShare(double measured, double reference, double share) {
  return std::fabs(measured / reference - 1) <= share;
}

}

// Design review R1. With the preset switch open before the TE_B edge, both Z
// edges of the enable arc reach both slew thresholds at the table's smallest
// and largest load. A hold resistor left on Z instead keeps it short of the
// rail it is driven to, so no enable point settles and every one must fail
// and name its deck.
TEST(ThreeStateEnable, BothEdgesReachBothThresholds) {
  std::string missing = vorcc::testing::missingTools();
  ASSERT_TRUE(missing.empty()) << missing;
  ASSERT_TRUE(fs::exists(extractedNetlist())) << extractedNetlist() << " is missing; run make extract first";
  Library library = readCommitted();
  const auto& model = library.model.cell(cellName);
  const auto& enable = groupOf(model, "three_state_enable");
  ASSERT_TRUE(enable.cellRise.has_value());
  double slew = enable.cellRise->index1.front();
  double smallest = enable.cellRise->index2.front(), largest = enable.cellRise->index2.back();
  auto own = ownOf(model);
  std::cout << "enable: Z own capacitance rise " << own["Z"].rise * 1e3 << " fF, fall " << own["Z"].fall * 1e3
            << " fF; slew " << slew << " ns, loads " << smallest << " and " << largest << " pF\n";

  // Simulate TE_B to Z with the committed decks
  fs::path folder = vorcc::testing::freshRunFolder();
  auto settings = settingsFor(folder, source / "decks", library.header);
  auto direct = characterise::simulateArcs(cellName, "TE_B", "Z", {{slew, smallest}, {slew, largest}}, settings, own);
  size_t a = arcOfType(direct, characterise::TimingType::threeStateEnable);
  const auto& arc = direct.arcs[a];
  ASSERT_EQ(direct.results[a].size(), direct.at.size() * arc.cases.size());

  // Check every case at both loads
  for (size_t p = 0; p < direct.at.size(); ++p)
    for (size_t c = 0; c < arc.cases.size(); ++c) {
      const auto& result = direct.results[a][p * arc.cases.size() + c];
      double delay = result.at("delay").to_number<double>(), transition = result.at("transition").to_number<double>();
      std::cout << "enable: side " << characterise::whenString(arc.cases[c].side) << ", Z "
                << (arc.cases[c].outputRising ? "rising" : "falling") << ", load " << direct.at[p].second
                << " pF: delay " << delay * 1e12 << " ps, transition " << transition * 1e12 << " ps\n";
      EXPECT_TRUE(std::isfinite(delay) && delay > 0) << "delay " << delay;
      EXPECT_TRUE(std::isfinite(transition) && transition > 0) << "transition " << transition;
    }

  // Hold Z through 10 kohm instead of the switch
  fs::path decks = decksWith(folder / "hold_decks", "three_state_enable.sp",
                             cases / "three_state_enable_hold_resistor.sp");
  auto hold = settingsFor(folder / "hold", decks, library.header);
  std::string error = vorcc::testing::errorOf([&] {
    characterise::simulateArcs(cellName, "TE_B", "Z", {{slew, smallest}, {slew, largest}}, hold, own);
  });
  std::cout << "enable: hold resistor gives \"" << error.substr(0, error.find('\n')) << "\"\n";
  ASSERT_FALSE(error.empty()) << "the hold resistor passed";
  fs::path deck = namedDeck(error);
  std::cout << "enable: the failure names " << deck << "\n";
  EXPECT_TRUE(deck.extension() == ".sp" && fs::exists(deck)) << error;
  for (double load : {smallest, largest}) {
    auto lines = failedLines(error, loadName(load));
    size_t enablePoints = 0;
    for (const auto& line : lines) enablePoints += line.find("TE_B-Z-f-") != std::string::npos;
    std::cout << "enable: hold resistor at " << load << " pF fails " << enablePoints << " of "
              << arc.cases.size() << " enable cases\n";
    for (const auto& line : lines) std::cout << "  " << line << "\n";
    EXPECT_EQ(enablePoints, arc.cases.size()) << "load " << load;
  }
  if (!HasFailure()) fs::remove_all(folder);
}

// A pull resistor of 1e15 ohm never moves the released output, so the
// disable run must fail and name the deck that shows it
TEST(ThreeStateDisable, OutputThatNeverMovesFails) {
  std::string missing = vorcc::testing::missingTools();
  ASSERT_TRUE(missing.empty()) << missing;
  ASSERT_TRUE(fs::exists(extractedNetlist())) << extractedNetlist() << " is missing; run make extract first";
  Library library = readCommitted();
  const auto& model = library.model.cell(cellName);
  const auto& disable = groupOf(model, "three_state_disable");
  ASSERT_TRUE(disable.cellRise.has_value());
  double slew = disable.cellRise->index1.front(), load = disable.cellRise->index2.front();

  // Simulate with the open pull resistor
  fs::path folder = vorcc::testing::freshRunFolder();
  fs::path decks = decksWith(folder / "decks", "three_state_disable.sp", cases / "three_state_disable_open.sp");
  auto settings = settingsFor(folder, decks, library.header);
  auto open = characterise::readDisableDeck(spice::readText(decks / "three_state_disable.sp"));
  std::cout << "disable: pull_ohm " << open.pullOhm << " ohm at " << slew << " ns, " << load << " pF\n";
  std::string error = vorcc::testing::errorOf(
      [&] { characterise::simulateArcs(cellName, "TE_B", "Z", {{slew, load}}, settings, ownOf(model)); });
  std::cout << "disable: " << error << "\n";
  ASSERT_FALSE(error.empty()) << "the open pull resistor passed";

  // Check the message names the disable points and an existing deck
  fs::path deck = namedDeck(error);
  EXPECT_TRUE(deck.extension() == ".sp" && fs::exists(deck)) << error;
  EXPECT_EQ(failedLines(error, "TE_B-Z-r-").size(), 2u) << error;
  EXPECT_TRUE(failedLines(error, "TE_B-Z-f-").empty()) << error;
  if (!HasFailure()) fs::remove_all(folder);
}

TEST(ThreeStateDisable, DeckReading) {
  std::string text = spice::readText(source / "decks/three_state_disable.sp");
  auto expectRefused = [](const std::string& what, const std::string& variant, const std::string& words) {
    std::string error = vorcc::testing::errorOf([&] { characterise::readDisableDeck(variant); });
    std::cout << "disable deck: " << what << ": " << (error.empty() ? "accepted" : error) << "\n";
    EXPECT_NE(error.find(words), std::string::npos) << what << ": " << error;
  };

  // Read the committed template
  auto deck = characterise::readDisableDeck(text);
  std::cout << "disable deck: pull_ohm " << deck.pullOhm << " ohm, disable_move " << deck.move << "\n";
  EXPECT_DOUBLE_EQ(deck.pullOhm, 10000);
  EXPECT_DOUBLE_EQ(deck.move, 0.1);

  // Refuse a missing resistor or parameter
  expectRefused("no Rpull line", lineReplaced(text, "Rpull_", ""), "pull resistor");
  expectRefused("Rpull of another value",
                lineReplaced(text, "Rpull_", "Rpull_{{output}} {{output}} pull_{{output}} 10k"), "pull resistor");
  expectRefused("no pull_ohm", lineReplaced(text, ".param pull_ohm", ""), "pull_ohm");
  expectRefused("no disable_move", lineReplaced(text, ".param disable_move", ""), "disable_move");

  // Check the move just past and just inside half of VDD
  expectRefused("disable_move 0.5", lineReplaced(text, ".param disable_move", ".param disable_move = 0.5"),
                "below half");
  auto inside = characterise::readDisableDeck(lineReplaced(text, ".param disable_move", ".param disable_move = 0.49"));
  std::cout << "disable deck: disable_move 0.49 read as " << inside.move << "\n";
  EXPECT_DOUBLE_EQ(inside.move, 0.49);

  // Refuse garbled numbers
  expectRefused("pull_ohm 10kk", lineReplaced(text, ".param pull_ohm", ".param pull_ohm = 10kk"), "pull_ohm");
  expectRefused("pull_ohm abc", lineReplaced(text, ".param pull_ohm", ".param pull_ohm = abc"), "pull_ohm");
  expectRefused("pull_ohm 0", lineReplaced(text, ".param pull_ohm", ".param pull_ohm = 0"), "pull_ohm");
  expectRefused("pull_ohm -10k", lineReplaced(text, ".param pull_ohm", ".param pull_ohm = -10k"), "pull_ohm");
  expectRefused("disable_move abc", lineReplaced(text, ".param disable_move", ".param disable_move = abc"),
                "disable_move");
}

// The committed three_state_disable tables against the RC decay through the
// pull resistor, at the smallest slew, where the driver lets go soonest
TEST(ThreeStateDisable, TablesMatchHandCalculation) {
  std::string missing = vorcc::testing::missingTools();
  ASSERT_TRUE(missing.empty()) << missing;
  ASSERT_TRUE(fs::exists(extractedNetlist())) << extractedNetlist() << " is missing; run make extract first";
  Library library = readCommitted();
  const auto& model = library.model.cell(cellName);
  const auto& disable = groupOf(model, "three_state_disable");
  auto deck = characterise::readDisableDeck(spice::readText(source / "decks/three_state_disable.sp"));
  double vdd = spice::ModelSetup::forCorner("tt").vdd;
  std::cout << "disable hand: R " << deck.pullOhm << " ohm, move " << deck.move * vdd << " V\n";

  // ebufn_4's pull-up is weak (about 2.8 kohm), so a Z driven high against
  // the pull resistor starts about 22% of VDD off the rail; the hand
  // calculation takes each start from one operating point.
  // A factor of 2 falls far outside both ranges, as the doubled and halved
  // tables below show.
  for (bool rising : {true, false}) {
    const char* edge = rising ? "rise" : "fall";
    const auto& table = rising ? disable.cellRise : disable.cellFall;
    ASSERT_TRUE(table.has_value()) << edge;
    double level = drivenLevel(!rising, deck);
    double distance = rising ? vdd - level : level;
    auto hand = disableHand(*table, 0, deck, vdd, distance, 0.05);
    std::cout << "disable hand: cell_" << edge << ": Z driven at " << level << " V, " << distance
              << " V from the pull rail, k " << std::log(distance / (distance - deck.move * vdd)) << "\n";
    std::cout << "disable hand: cell_" << edge << " at " << table->index1[0] << " ns: slope " << hand.slope
              << " ohm, hand " << hand.slopeLow << " to " << hand.slopeHigh << " ohm; entry at "
              << table->index2.back() << " pF " << hand.entry << " ns, hand " << hand.entryLow << " to "
              << hand.entryHigh << " ns\n";
    EXPECT_TRUE(hand.slopePasses()) << edge << " slope " << hand.slope;
    EXPECT_TRUE(hand.entryPasses()) << edge << " entry " << hand.entry;

    // Refuse the table doubled and halved
    for (double factor : {2.0, 0.5}) {
      auto off = disableHand(scaled(*table, factor), 0, deck, vdd, distance, 0.05);
      std::cout << "disable hand: cell_" << edge << " x" << factor << ": slope " << off.slope << " ohm, entry "
                << off.entry << " ns\n";
      EXPECT_FALSE(off.slopePasses()) << edge << " x" << factor;
      EXPECT_FALSE(off.entryPasses()) << edge << " x" << factor;
    }
  }

  // Refuse a table with one load, and a start that leaves no room for the move
  liberty::Table2 single = *disable.cellRise;
  single.index2.resize(1);
  for (auto& row : single.values) row.resize(1);
  EXPECT_FALSE(vorcc::testing::errorOf([&] { disableHand(single, 0, deck, vdd, vdd, 0.05); }).empty());
  EXPECT_FALSE(
      vorcc::testing::errorOf([&] { disableHand(*disable.cellRise, 0, deck, vdd, deck.move * vdd, 0.05); }).empty());
}

// The mean of Z's small-signal capacitance over bias is charge over swing, so
// it must match the library's capacitance of Z. TE_B is high, A low and high.
TEST(ThreeStateCapacitance, SmallSignalMatchesLibrary) {
  std::string missing = vorcc::testing::missingTools();
  ASSERT_TRUE(missing.empty()) << missing;
  ASSERT_TRUE(fs::exists(extractedNetlist())) << extractedNetlist() << " is missing; run make extract first";
  Library library = readCommitted();
  const auto& pin = library.model.cell(cellName).pin("Z");
  auto setup = spice::ModelSetup::forCorner("tt");
  const size_t biases = 19;
  const double frequency = 1e6;

  // Write the AC deck
  auto ports = characterise::subcktPorts(spice::readText(extractedNetlist()), cellName);
  std::string instance = "Xdut";
  for (const auto& port : ports) instance += " " + port;
  std::string deck = "* ebufn_4 Z small-signal capacitance\n" + setup.headerText(source / "decks") + "\n" +
                     ".include " + extractedNetlist().string() + "\n" +
                     ".param a_level=0 z_bias=0\n"
                     "Vvpwr VPWR 0 " + spice::spiceNumber(setup.vdd) + "\n"
                     "Vvpb VPB 0 " + spice::spiceNumber(setup.vdd) + "\n"
                     "Vvgnd VGND 0 0\nVvnb VNB 0 0\n"
                     "Va A 0 {a_level}\n"
                     "Vte TE_B 0 " + spice::spiceNumber(setup.vdd) + "\n"
                     "Vz Z 0 dc {z_bias} ac 1\n" +
                     instance + " " + cellName + "\n.control\n";
  for (int level = 0; level < 2; ++level)
    for (size_t bias = 0; bias < biases; ++bias) {
      double volts = setup.vdd * bias / (biases - 1);
      deck += "alterparam a_level=" + spice::spiceNumber(level * setup.vdd) + "\n";
      deck += "alterparam z_bias=" + spice::spiceNumber(volts) + "\n";
      deck += "reset\nac lin 1 " + spice::spiceNumber(frequency) + " " + spice::spiceNumber(frequency) + "\n";
      deck += "let zcap = -imag(i(Vz)) / (2 * 3.14159265358979 * " + spice::spiceNumber(frequency) + ")\n";
      deck += "echo \"zcap " + std::to_string(level) + " " + std::to_string(bias) + " $&zcap\"\n";
      deck += "destroy all\n";
    }
  deck += "quit\n.endc\n.end\n";

  // Run ngspice
  fs::path folder = vorcc::testing::freshRunFolder();
  spice::writeText(folder / "capacitance.sp", deck);
  std::cout << "small signal: ngspice on " << (folder / "capacitance.sp").string() << ", " << 2 * biases
            << " AC points at " << frequency / 1e6 << " MHz\n";
  std::string command =
      "cd '" + folder.string() + "' && OMP_NUM_THREADS=1 ngspice -b capacitance.sp > console.txt 2>&1";
  ASSERT_EQ(std::system(command.c_str()), 0) << "ngspice failed, see " << folder / "console.txt";
  auto values = parseSmallSignal(spice::readText(folder / "console.txt"), biases);

  // Average each A level over bias
  double sum = 0;
  for (int level = 0; level < 2; ++level) {
    std::ostringstream curve;
    curve.precision(3);
    for (double value : values[level]) curve << " " << value * 1e15;
    double mean = trapezoidMean(values[level]);
    sum += mean;
    std::cout << "small signal: A=" << level << " C(V) in fF:" << curve.str() << "; mean " << mean * 1e15 << " fF\n";
  }
  double measured = 0.5 * sum * 1e12;
  std::cout << "small signal: mean " << measured * 1e3 << " fF, library capacitance " << pin.capacitance * 1e3
            << " fF (rise " << pin.riseCapacitance * 1e3 << ", fall " << pin.fallCapacitance * 1e3 << "), "
            << (measured / pin.capacitance - 1) * 100 << "%\n";
  EXPECT_TRUE(withinShare(measured, pin.capacitance, 0.05));

  // Check the bound just past and just inside 5%
  EXPECT_FALSE(withinShare(measured, measured / 1.051, 0.05));
  EXPECT_FALSE(withinShare(measured, measured / 0.949, 0.05));
  EXPECT_TRUE(withinShare(measured, measured / 1.049, 0.05));

  // Refuse garbled and missing output
  std::string console = spice::readText(folder / "console.txt");
  auto refused = [&](const std::string& what, const std::string& text) {
    std::string error = vorcc::testing::errorOf([&] { parseSmallSignal(text, biases); });
    std::cout << "small signal: " << what << ": " << (error.empty() ? "accepted" : error) << "\n";
    EXPECT_FALSE(error.empty()) << what;
  };
  size_t last = console.find("zcap 1 18 ");
  ASSERT_NE(last, std::string::npos);
  std::string withoutLast = console;
  withoutLast.erase(last, console.find('\n', last) - last);
  refused("last point missing", withoutLast);
  refused("garbled value", console + "zcap 1 18 1.2e-14x\n");
  refused("point given twice", console + "zcap 0 3 1e-14\n");
  refused("value not a number", withoutLast + "zcap 1 18 nan\n");
  refused("negative capacitance", withoutLast + "zcap 1 18 -1e-14\n");
  refused("short line", withoutLast + "zcap 1 18\n");
  refused("ngspice error", console + "Error: no such vector zcap\n");
  refused("empty output", "");
  if (!HasFailure()) fs::remove_all(folder);
}
