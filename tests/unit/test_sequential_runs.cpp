// sdfrtp_1 runs in ngspice
#include <gtest/gtest.h>

#include <algorithm>
#include <chrono>
#include <cmath>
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

const std::string cellName = "sky130_fd_sc_hd__sdfrtp_1";
const fs::path source = VORCC_SOURCE_DIR;

fs::path extractedNetlist() { return source / "build/extracted" / (cellName + ".spice"); }
fs::path committedCell() { return source / "lib/cells/tt" / (cellName + ".lib"); }

// Small-signal capacitance at each bias from the lines "dcap BIAS C"; anything else about dcap is refused
std::vector<double> parseCapacitance(const std::string& console, size_t biases) {
  std::vector<double> values(biases, std::nan(""));
  std::istringstream lines(console);
  for (std::string line; std::getline(lines, line);) {
    std::string lower = line;
    std::transform(lower.begin(), lower.end(), lower.begin(), ::tolower);
    if (lower.find("error") != std::string::npos) throw Error("ngspice: " + line);
    if (line.rfind("dcap", 0) != 0) continue;
    std::istringstream words(line);
    std::vector<std::string> tokens;
    for (std::string word; words >> word;) tokens.push_back(word);
    if (tokens.size() != 3 || tokens[0] != "dcap") throw Error("unparsed line: " + line);
    size_t used = 0;
    int bias = -1;
    double value = std::nan("");
    try {
      bias = std::stoi(tokens[1], &used);
      if (used != tokens[1].size()) throw Error("");
      value = std::stod(tokens[2], &used);
      if (used != tokens[2].size()) throw Error("");
    } catch (const std::exception&) {
      throw Error("unparsed line: " + line);
    }
    if (bias < 0 || size_t(bias) >= biases) throw Error("point out of range: " + line);
    if (!std::isnan(values[bias])) throw Error("point given twice: " + line);
    if (!std::isfinite(value) || !(value > 0)) throw Error("no positive capacitance: " + line);
    values[bias] = value;
  }
  for (size_t bias = 0; bias < biases; ++bias)
    if (std::isnan(values[bias])) throw Error("no capacitance at bias " + std::to_string(bias));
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

// A next_state that swaps D and SCD must stop the cell at its stored-value
// check, before any arc or timing check runs
TEST(SequentialStoredValue, WrongNextStateFails) {
  std::string missing = vorcc::testing::missingTools();
  ASSERT_TRUE(missing.empty()) << missing;
  ASSERT_TRUE(fs::exists(extractedNetlist())) << extractedNetlist() << " is missing; run make extract first";

  // Copy the cell file with a wrong next_state
  fs::path folder = vorcc::testing::freshRunFolder();
  fs::create_directories(folder / "cells");
  std::string text = spice::readText(source / "cells" / (cellName + ".toml"));
  const std::string right = "next_state = \"(D&!SCE) | (SCD&SCE)\"";
  size_t at = text.find(right);
  ASSERT_NE(at, std::string::npos) << "the cell file holds no " << right;
  text.replace(at, right.size(), "next_state = \"(D&SCE) | (SCD&!SCE)\"");
  spice::writeText(folder / "cells" / (cellName + ".toml"), text);
  std::cout << "stored value: " << cellName << " with next_state (D&SCE) | (SCD&!SCE)\n";

  characterise::Settings settings;
  settings.setup = spice::ModelSetup::forCorner("tt");
  settings.decks = source / "decks";
  settings.cells = folder / "cells";
  settings.netlistFile = extractedNetlist();
  settings.lef = vorcc::testing::kitLef();
  settings.runs = folder / "runs";
  settings.cache = folder / "cache";
  settings.jobs = 3;
  settings.passes = 0;
  settings.refine = false;
  settings.grid = [](const std::string&, const std::string&, const std::string&) {
    return characterise::Grid{{0.05, 0.2}, {0.002, 0.01}};
  };
  settings.pinSlews = [](const std::string&, const std::string&) { return std::vector<double>{0.05, 0.2}; };
  settings.constraintGrid = [](const std::string&, const characterise::ConstraintSpec& spec) {
    if (spec.type == "min_pulse_width") return characterise::ConstraintGrid{{}, {0.05, 0.2}};
    return characterise::ConstraintGrid{{0.05, 0.2}, {0.05, 0.2}};
  };

  // Characterise and time it
  auto started = std::chrono::steady_clock::now();
  spice::RunStatistics statistics;
  auto results = characterise::characterise({cellName}, settings, &statistics);
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  ASSERT_EQ(results.size(), 1u);
  const std::string& failure = results[0].failure;
  std::cout << "stored value: " << statistics.simulated << " points simulated in " << seconds << " s\n";
  std::cout << "stored value: failure: " << (failure.empty() ? "none" : failure) << "\n";
  EXPECT_FALSE(failure.empty());
  EXPECT_NE(failure.find("stored value"), std::string::npos);

  // Check no arc or timing check ran
  std::vector<std::string> batches;
  if (fs::is_directory(settings.runs / cellName))
    for (const auto& entry : fs::directory_iterator(settings.runs / cellName))
      batches.push_back(entry.path().filename().string());
  std::sort(batches.begin(), batches.end());
  std::string ran;
  for (const auto& name : batches) ran += " " + name;
  std::cout << "stored value: batches run:" << ran << "\n";
  for (const auto& name : batches) EXPECT_TRUE(name.rfind("arcs", 0) != 0 && name.rfind("checks", 0) != 0) << name;
  EXPECT_TRUE(results[0].constraints.empty());
  EXPECT_LT(seconds, 30.0);
  if (!HasFailure()) fs::remove_all(folder);
}

// The mean small-signal capacitance of D over its bias from 0 V to VDD/2 is
// the charge over swing of the first half of a slow rising edge. It is run
// with SCE and CLK low (D's path into the master latch open), SCD low and
// RESET_B high. The library's receiver_capacitance1_rise at its smallest slew
// is the mean over D's quiet states of a fast edge, so the bound is 30%, and a
// library value doubled or halved must fall outside it.
TEST(SequentialReceiver, DMatchesSmallSignal) {
  std::string missing = vorcc::testing::missingTools();
  ASSERT_TRUE(missing.empty()) << missing;
  ASSERT_TRUE(fs::exists(extractedNetlist())) << extractedNetlist() << " is missing; run make extract first";
  ASSERT_TRUE(fs::exists(committedCell())) << committedCell() << " is missing; the cell is not published yet";
  const double share = 0.3;

  // Read the committed cell file behind a header written from the kit's
  std::cout << "receiver: reading " << committedCell().string() << "\n";
  fs::path kit = liberty::kitLiberty("sky130hd", "tt");
  auto header = liberty::readKitHeader(kit, {cellName});
  std::string cellText = spice::readText(committedCell());
  std::string libraryText =
      liberty::writeLibraryHeader(header, "receiver_case", liberty::sizedTemplates({cellText})) + cellText + "}\n";
  auto library = liberty::readLibraryText(libraryText, cellName + ".lib");
  const auto& pin = library.cell(cellName).pin("D");
  ASSERT_TRUE(pin.receiver.has_value()) << "D has no receiver_capacitance";
  const auto& c1 = pin.receiver->c1Rise;
  ASSERT_FALSE(c1.index1.empty());
  ASSERT_TRUE(std::is_sorted(c1.index1.begin(), c1.index1.end()));
  double libraryValue = c1.values.front();
  std::cout << "receiver: receiver_capacitance1_rise of D at " << c1.index1.front() << " ns: " << libraryValue * 1e3
            << " fF\n";

  // Write the AC deck
  auto setup = spice::ModelSetup::forCorner("tt");
  std::string netlistText = spice::readText(extractedNetlist());
  auto ports = characterise::subcktPorts(netlistText, cellName);
  std::string instance = "Xdut";
  for (const auto& port : ports) instance += " " + port;
  std::string includes;
  for (const auto& file : setup.deviceFiles(netlistText)) includes += ".include " + file.string() + "\n";
  const size_t biases = 10;
  const double frequency = 1e6, vdd = setup.vdd;
  std::string vddText = spice::spiceNumber(vdd);
  std::string deck = "* sdfrtp_1 D small-signal capacitance\n" + setup.headerText(source / "decks") + "\n" + includes +
                     ".include " + extractedNetlist().string() + "\n.param d_bias=0\n"
                     "Vvpwr VPWR 0 " + vddText + "\nVvpb VPB 0 " + vddText + "\nVvgnd VGND 0 0\nVvnb VNB 0 0\n"
                     "Vclk CLK 0 0\nVsce SCE 0 0\nVscd SCD 0 0\nVreset RESET_B 0 " + vddText + "\n"
                     "Vd D 0 dc {d_bias} ac 1\n" + instance + " " + cellName + "\n.control\n";
  for (size_t bias = 0; bias < biases; ++bias) {
    double volts = 0.5 * vdd * bias / (biases - 1);
    deck += "alterparam d_bias=" + spice::spiceNumber(volts) + "\n";
    deck += "reset\nac lin 1 " + spice::spiceNumber(frequency) + " " + spice::spiceNumber(frequency) + "\n";
    deck += "let dcap = -imag(i(Vd)) / (2 * 3.14159265358979 * " + spice::spiceNumber(frequency) + ")\n";
    deck += "echo \"dcap " + std::to_string(bias) + " $&dcap\"\n";
    deck += "destroy all\n";
  }
  deck += "quit\n.endc\n.end\n";

  // Run ngspice
  fs::path folder = vorcc::testing::freshRunFolder();
  spice::writeText(folder / "capacitance.sp", deck);
  std::cout << "receiver: ngspice on " << (folder / "capacitance.sp").string() << ", " << biases << " AC points at "
            << frequency / 1e6 << " MHz from 0 to " << 0.5 * vdd << " V\n";
  std::string command =
      "cd '" + folder.string() + "' && OMP_NUM_THREADS=1 ngspice -b capacitance.sp > console.txt 2>&1";
  ASSERT_EQ(std::system(command.c_str()), 0) << "ngspice failed, see " << folder / "console.txt";
  std::string console = spice::readText(folder / "console.txt");
  auto values = parseCapacitance(console, biases);

  // Average over bias and compare
  std::ostringstream curve;
  curve.precision(4);
  for (double value : values) curve << " " << value * 1e15;
  double measured = trapezoidMean(values) * 1e12;
  std::cout << "receiver: C(V) in fF:" << curve.str() << "\n";
  std::cout << "receiver: small-signal mean " << measured * 1e3 << " fF, library " << libraryValue * 1e3 << " fF, "
            << (measured / libraryValue - 1) * 100 << "%, bound " << share * 100 << "%\n";
  EXPECT_TRUE(withinShare(measured, libraryValue, share));

  // Check a doubled and a halved library value miss
  std::cout << "receiver: against the library doubled " << (measured / (2 * libraryValue) - 1) * 100
            << "%, halved " << (measured / (0.5 * libraryValue) - 1) * 100 << "%\n";
  EXPECT_FALSE(withinShare(measured, 2 * libraryValue, share));
  EXPECT_FALSE(withinShare(measured, 0.5 * libraryValue, share));

  // Refuse garbled and missing output
  auto refused = [&](const std::string& what, const std::string& text) {
    std::string error = vorcc::testing::errorOf([&] { parseCapacitance(text, biases); });
    std::cout << "receiver: " << what << ": " << (error.empty() ? "accepted" : error) << "\n";
    EXPECT_FALSE(error.empty()) << what;
  };
  size_t last = console.find("dcap 9 ");
  ASSERT_NE(last, std::string::npos);
  std::string withoutLast = console;
  withoutLast.erase(last, console.find('\n', last) - last);
  refused("last point missing", withoutLast);
  refused("garbled value", withoutLast + "dcap 9 1.2e-15x\n");
  refused("point given twice", console + "dcap 3 1e-15\n");
  refused("negative capacitance", withoutLast + "dcap 9 -1e-15\n");
  refused("ngspice error", console + "Error: no such vector dcap\n");
  refused("empty output", "");
  if (!HasFailure()) fs::remove_all(folder);
}
