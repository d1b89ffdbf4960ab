// ngspice memory over a long .control loop
#include <gtest/gtest.h>

#include "test_support.h"

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <thread>
#include <vector>

#include "common/error.h"
#include "spice/hash.h"
#include "spice/model_setup.h"
#include "spice/runner.h"
#include "spice/template.h"
#include "spice/waveform.h"

namespace fs = std::filesystem;
namespace spice = vorcc::spice;

namespace {

using vorcc::testing::freshRunFolder;
using vorcc::testing::kitSubckt;
using vorcc::testing::missingTools;

const fs::path sourceFolder = VORCC_SOURCE_DIR;
const std::string cell = "sky130_fd_sc_hd__inv_1";
constexpr size_t points = 50;
constexpr size_t settledPoint = 10;  // first point of the flat stretch, counted from 1
constexpr long boundKb = 2048;       // allowed RSS growth from point 10 to point 50

// Finds ngspice above the shell that its 'shell' command starts and appends
// "point kB" to rss.txt. ngspice expands every $ in a control line, so the
// process lookup lives in this script and not in the deck.
const std::string rssScript =
    "pid=$PPID\n"
    "while [ \"$(cat /proc/$pid/comm)\" != ngspice ]; do\n"
    "  pid=$(awk '/^PPid:/ {print $2}' /proc/$pid/status)\n"
    "  [ \"$pid\" -gt 1 ] || exit 1\n"
    "done\n"
    "echo \"$1 $(awk '/^VmRSS:/ {print $2}' /proc/$pid/status)\" >> rss.txt\n";

// Insert an RSS sample after each point's end marker, optionally dropping 'destroy all'
std::string instrument(const std::string& deck, bool keepDestroy) {
  std::istringstream lines(deck);
  std::string out, line;
  size_t next = 0;
  while (std::getline(lines, line)) {
    if (!keepDestroy && line == "destroy all") continue;
    out += line + "\n";
    if (next < points && line == "echo \"" + spice::endMarker(next) + "\"")
      out += "shell sh rss.sh " + std::to_string(next++) + "\n";
  }
  return out;
}

struct Sampled {
  std::string problem;
  std::vector<long> rssKb;  // one a point
};

Sampled runSampled(const fs::path& folder, const std::string& deck) {
  Sampled result;
  fs::create_directories(folder);
  spice::writeText(folder / "deck.sp", deck);
  spice::writeText(folder / "rss.sh", rssScript);
  std::string command = "cd '" + folder.string() + "' && OMP_NUM_THREADS=1 ngspice -b -o ngspice.log deck.sp > /dev/null 2>&1";
  int status = std::system(command.c_str());
  if (status != 0) {
    result.problem = "ngspice exited with status " + std::to_string(status);
    return result;
  }
  try {
    spice::splitPointLogs(spice::readText(folder / "ngspice.log"), points);
    std::istringstream lines(spice::readText(folder / "rss.txt"));
    std::map<size_t, long> samples;
    size_t index;
    long kb;
    while (lines >> index >> kb) samples[index] = kb;
    if (!lines.eof()) throw vorcc::Error("unparsed line in rss.txt");
    for (size_t point = 0; point < points; ++point) {
      auto found = samples.find(point);
      if (found == samples.end() || found->second <= 0)
        throw vorcc::Error("no RSS sample after point " + std::to_string(point + 1));
      result.rssKb.push_back(found->second);
    }
  } catch (const std::exception& error) {
    result.problem = error.what();
  }
  for (size_t point = 0; point < points; ++point) fs::remove(folder / ("point_" + std::to_string(point) + ".dat"));
  return result;
}

long growthKb(const std::vector<long>& rss) {
  long start = rss[settledPoint - 1];
  return *std::max_element(rss.begin() + settledPoint - 1, rss.end()) - start;
}

}

TEST(LoopMemory, RssFlatOver50Points) {
  const std::string missing = missingTools();
  ASSERT_TRUE(missing.empty()) << missing;
  fs::path folder = freshRunFolder();

  // Render the kit inverter in the cell testbench
  fs::path netlist = folder / (cell + ".spice");
  spice::writeText(netlist, kitSubckt(cell));
  std::string circuit = spice::render(spice::readText(sourceFolder / "decks/cell.sp"),
                                      {{"cell", cell},
                                       {"netlist", "{{netlist}}"},
                                       {"params", "{{params}}"},
                                       {"options", ""},
                                       {"drivers", "Vin_A A 0 pwl(0 {from_A} {t0} {from_A} {t0+slew/0.6} {to_A})\n"},
                                       {"vdd", "1.8"},
                                       {"ports", "A VGND VNB VPB VPWR Y"},
                                       {"loads", "Cload_Y Y 0 {load_Y}\n"}});

  // Run fifty 8 ns transients at a 0.5 ps step, so that a point's two
  // vectors hold about 16,000 rows and a kept plot shows in the RSS
  spice::Batch batch;
  batch.name = "loop";
  batch.circuit = circuit;
  batch.netlist = netlist;
  for (size_t index = 0; index < points; ++index) {
    spice::Point point;
    point.id = "p" + std::to_string(index);
    point.params = {{"from_A", 0},          {"to_A", 1.8},    {"t0", 0.1e-9},
                    {"slew", (1 + index % 5) * 0.05e-9},      {"load_Y", (1 + index / 5) * 1e-15},
                    {"tstep", 0.5e-12},     {"tstop", 8e-9}};
    point.vectors = {"v(A)", "v(Y)"};
    batch.points.push_back(point);
  }
  size_t measured = 0;
  batch.measure = [&measured](const spice::Point&, const spice::Waveform& wave) {
    ++measured;
    const auto& output = wave.column("v(Y)");
    if (output.front() < 0.9 * 1.8 || output.back() > 0.1 * 1.8) throw vorcc::Error("inverter output did not fall");
    return boost::json::object{{"rows", wave.time.size()}, {"final", output.back()}};
  };

  std::cout << "loop: " << points << " points through the runner, one ngspice run\n";
  spice::Runner runner(spice::ModelSetup::forCorner("tt"), sourceFolder / "decks", folder / "runs", folder / "cache", 1,
                       points);
  runner.run({&batch});
  ASSERT_EQ(measured, points);
  ASSERT_EQ(runner.statistics().runs, 1u);
  std::cout << "loop: " << batch.results.front().at("rows").to_number<long>() << " rows in the first point\n";

  // Check the runner's deck holds the loop pattern for every point
  std::string deck = spice::readText(folder / "runs/loop/r0_c0/deck.sp");
  auto count = [&deck](const std::string& line) {
    size_t found = 0;
    for (size_t at = deck.find("\n" + line + "\n"); at != std::string::npos; at = deck.find("\n" + line + "\n", at + 1))
      ++found;
    return found;
  };
  EXPECT_EQ(count("reset"), points);
  EXPECT_EQ(count("destroy all"), points);
  EXPECT_EQ(count("save v(A) v(Y)"), points);
  EXPECT_EQ(count("tran 5e-13 8e-09"), points);
  ASSERT_FALSE(HasFailure()) << "the runner's deck changed its loop pattern";

  // Sample RSS after each point, with and without destroy all, in parallel
  std::cout << "loop: sampling RSS with and without destroy all\n";
  Sampled kept, destroyed;
  std::thread withoutDestroy([&] { kept = runSampled(folder / "without_destroy", instrument(deck, false)); });
  destroyed = runSampled(folder / "with_destroy", instrument(deck, true));
  withoutDestroy.join();
  ASSERT_EQ(destroyed.problem, "");
  ASSERT_EQ(kept.problem, "");

  for (size_t point : {1ul, 5ul, 10ul, 20ul, 30ul, 40ul, 50ul})
    std::cout << "  after point " << point << ": " << destroyed.rssKb[point - 1] << " kB with destroy all, "
              << kept.rssKb[point - 1] << " kB without\n";
  long flat = growthKb(destroyed.rssKb), growing = growthKb(kept.rssKb);
  std::cout << "loop: growth from point " << settledPoint << " to point " << points << ": " << flat
            << " kB with destroy all, " << growing << " kB without (bound " << boundKb << " kB)\n";
  EXPECT_LT(flat, boundKb) << "RSS grows although every point ends with destroy all";
  EXPECT_GT(growing, boundKb) << "the deck without destroy all stays under the bound, so the test cannot tell them apart";
  if (!HasFailure()) fs::remove_all(folder);
}
