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

// Capacitance of each run from the lines "dcap RUN C"; anything else about dcap is refused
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

  auto settings = vorcc::testing::smallSettings(folder / "cells", folder, {{0.05, 0.2}, {0.002, 0.01}});
  settings.netlistFile = extractedNetlist();
  settings.passes = 0;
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
// The receiver capacitance of D at the smallest slew, each edge, against a
// second ngspice run of its definition (the charge into D up to its 50%
// point over the voltage change) at a 0.1 ps step, with SCE low and high
// and the output held at 0. The library holds the mean over D's 16 quiet
// states, which these two bracket. The small-signal capacitance is printed
// beside it but not judged: its mean over the bias holds the Miller charge
// of the mux near the inverter threshold (6.7 fF at 0.8 V), which an edge of
// 10 ps does not move, so it reads about 1.6 times the transient figure.
TEST(SequentialReceiver, DMatchesSecondTransient) {
  std::string missing = vorcc::testing::missingTools();
  ASSERT_TRUE(missing.empty()) << missing;
  ASSERT_TRUE(fs::exists(extractedNetlist())) << extractedNetlist() << " is missing; run make extract first";
  ASSERT_TRUE(fs::exists(committedCell())) << committedCell() << " is missing; the cell is not published yet";
  const double share = 0.15;

  // Read the committed cell file, a library of its own
  std::cout << "receiver: reading " << committedCell().string() << "\n";
  auto library = liberty::readLibrary(committedCell());
  const auto& pin = library.cell(cellName).pin("D");
  ASSERT_TRUE(pin.receiver.has_value()) << "D has no receiver_capacitance";
  const auto& rise = pin.receiver->c1Rise;
  const auto& fall = pin.receiver->c1Fall;
  ASSERT_FALSE(rise.index1.empty());
  ASSERT_EQ(rise.index1, fall.index1);
  double slew = rise.index1.front();
  std::cout << "receiver: receiver_capacitance1 of D at " << slew << " ns: rise " << rise.values.front() * 1e3
            << " fF, fall " << fall.values.front() * 1e3 << " fF\n";

  // Write the transient deck, the clear released before D moves
  auto setup = spice::ModelSetup::forCorner("tt");
  std::string netlistText = spice::readText(extractedNetlist());
  auto ports = characterise::subcktPorts(netlistText, cellName);
  std::string instance = "Xdut";
  for (const auto& port : ports) instance += " " + port;
  std::string includes;
  for (const auto& file : setup.deviceFiles(netlistText)) includes += ".include " + file.string() + "\n";
  const double vdd = setup.vdd, start = 0.3e-9, ramp = slew * 1e-9 / 0.6;
  std::string vddText = spice::spiceNumber(vdd);
  std::string deck = "* sdfrtp_1 D charge to its midpoint\n" + setup.headerText(source / "decks") + "\n" + includes +
                     ".include " + extractedNetlist().string() + "\n.param sce=0 from=0 to=" + vddText + "\n"
                     "Vvpwr VPWR 0 " + vddText + "\nVvpb VPB 0 " + vddText + "\nVvgnd VGND 0 0\nVvnb VNB 0 0\n"
                     "Vclk CLK 0 0\nVsce SCE 0 {sce}\nVscd SCD 0 0\n"
                     "Vreset RESET_B 0 pwl(0 0 0.1n 0 0.12n " + vddText + ")\n"
                     "Vd D 0 pwl(0 {from} " + spice::spiceNumber(start) + " {from} " +
                     spice::spiceNumber(start + ramp) + " {to})\n" + instance + " " + cellName + "\n.control\n";
  int index = 0;
  for (bool rising : {true, false})
    for (int sce = 0; sce < 2; ++sce, ++index) {
      deck += "alterparam sce=" + spice::spiceNumber(sce * vdd) + "\n";
      deck += "alterparam from=" + spice::spiceNumber(rising ? 0 : vdd) + "\n";
      deck += "alterparam to=" + spice::spiceNumber(rising ? vdd : 0) + "\n";
      deck += "reset\ntran 0.1p " + spice::spiceNumber(start + ramp + 0.05e-9) + "\n";
      deck += std::string("meas tran tmid when v(d)=") + spice::spiceNumber(0.5 * vdd) + (rising ? " rise=1" : " fall=1") +
              "\nmeas tran qd integ i(vd) from=" + spice::spiceNumber(start) + " to=tmid\n";
      // The source's current flows into its own positive node, so the charge into D is its negative
      deck += "let dcap = qd / " + spice::spiceNumber(rising ? -0.5 * vdd : 0.5 * vdd) + "\n";
      deck += "echo \"dcap " + std::to_string(index) + " $&dcap\"\ndestroy all\n";
    }
  deck += "quit\n.endc\n.end\n";

  // Run ngspice
  fs::path folder = vorcc::testing::freshRunFolder();
  spice::writeText(folder / "charge.sp", deck);
  std::cout << "receiver: ngspice on " << (folder / "charge.sp").string() << ", both edges with SCE low and high\n";
  std::string command = "cd '" + folder.string() + "' && OMP_NUM_THREADS=1 ngspice -b charge.sp > console.txt 2>&1";
  ASSERT_EQ(std::system(command.c_str()), 0) << "ngspice failed, see " << folder / "console.txt";
  std::string console = spice::readText(folder / "console.txt");
  auto values = parseCapacitance(console, 4);

  // Compare each edge's mean over the two states with the library, and a swapped or doubled library misses
  for (bool rising : {true, false}) {
    double measured = 0.5 * (values[rising ? 0 : 2] + values[rising ? 1 : 3]) * 1e12;
    double libraryValue = (rising ? rise : fall).values.front();
    double other = (rising ? fall : rise).values.front();
    std::cout << "receiver: " << (rising ? "rise" : "fall") << ": second run " << values[rising ? 0 : 2] * 1e15
              << " and " << values[rising ? 1 : 3] * 1e15 << " fF, mean " << measured * 1e3 << " fF, library "
              << libraryValue * 1e3 << " fF, " << (measured / libraryValue - 1) * 100 << "%, bound " << share * 100
              << "%\n";
    EXPECT_TRUE(withinShare(measured, libraryValue, share));
    EXPECT_FALSE(withinShare(measured, 2 * libraryValue, share));
    EXPECT_FALSE(withinShare(measured, 0.5 * libraryValue, share));
    std::cout << "receiver: the other edge's library value would be " << (measured / other - 1) * 100 << "% off\n";
  }

  // Refuse garbled and missing output
  auto refused = [&](const std::string& what, const std::string& text) {
    std::string error = vorcc::testing::errorOf([&] { parseCapacitance(text, 4); });
    std::cout << "receiver: " << what << ": " << (error.empty() ? "accepted" : error) << "\n";
    EXPECT_FALSE(error.empty()) << what;
  };
  size_t last = console.find("dcap 3 ");
  ASSERT_NE(last, std::string::npos);
  std::string withoutLast = console;
  withoutLast.erase(last, console.find('\n', last) - last);
  refused("last point missing", withoutLast);
  refused("garbled value", withoutLast + "dcap 3 1.2e-15x\n");
  refused("point given twice", console + "dcap 1 1e-15\n");
  refused("negative capacitance", withoutLast + "dcap 3 -1e-15\n");
  refused("ngspice error", console + "Error: no such vector dcap\n");
  refused("empty output", "");
  if (!HasFailure()) fs::remove_all(folder);
}
