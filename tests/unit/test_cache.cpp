// Result cache tests
#include <gtest/gtest.h>

#include "test_support.h"

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <string>
#include <vector>

#include "common/error.h"
#include "spice/cache.h"
#include "spice/hash.h"
#include "spice/model_setup.h"
#include "spice/runner.h"

using vorcc::Error;
namespace fs = std::filesystem;
namespace spice = vorcc::spice;

namespace {

using vorcc::testing::freshRunFolder;
using vorcc::testing::missingTools;

const fs::path sourceFolder = VORCC_SOURCE_DIR;
const fs::path caseFolder = sourceFolder / "tests/cases/spice";

const std::string rcCircuit =
    "* RC stage testbench\n"
    ".include {{netlist}}\n"
    "{{params}}\n"
    "Vin in 0 pwl(0 0 {t0} 0 {t0+rise} 1.8)\n"
    "Xstage in out rc_stage\n"
    "Cload out 0 {cload}\n";

spice::Batch rcBatch(const std::string& name) {
  spice::Batch batch;
  batch.name = name;
  batch.circuit = rcCircuit;
  batch.netlist = caseFolder / "rc.spice";
  batch.netlistText = spice::readText(batch.netlist);
  spice::Point point;
  point.id = "rc";
  point.params = {{"t0", 0.1e-9}, {"rise", 0.1e-9}, {"cload", 0.5e-12}, {"tstep", 10e-12}, {"tstop", 4e-9}};
  point.vectors = {"v(in)", "v(out)"};
  batch.points = {point};
  batch.measure = [](const spice::Point&, const spice::Waveform& wave) {
    return boost::json::object{{"final", wave.column("v(out)").back()}, {"rows", wave.time.size()}};
  };
  return batch;
}

// Find the single entry file of a cache
fs::path onlyEntry(const fs::path& cache) {
  std::vector<fs::path> files;
  for (const auto& entry : fs::recursive_directory_iterator(cache))
    if (entry.is_regular_file()) files.push_back(entry.path());
  EXPECT_EQ(files.size(), 1u);
  return files.empty() ? fs::path() : files.front();
}

}

TEST(CacheTest, HitsAcrossHeaderTexts) {
  const std::string missing = missingTools();
  ASSERT_TRUE(missing.empty()) << missing;
  fs::path folder = freshRunFolder();
  auto setup = spice::ModelSetup::forCorner("tt");

  // Render one point with the project's header and with a reworded one
  fs::path otherDecks = caseFolder / "other_decks";
  spice::Runner project(setup, sourceFolder / "decks", folder / "project", folder / "cache", 1);
  spice::Runner reworded(setup, otherDecks, folder / "reworded", folder / "cache", 1);
  spice::Batch first = rcBatch("rc"), second = rcBatch("rc");
  std::string projectDeck = project.standaloneDeck(first, first.points[0]);
  std::string rewordedDeck = reworded.standaloneDeck(second, second.points[0]);
  std::cout << "cache: decks of " << projectDeck.size() << " and " << rewordedDeck.size() << " characters\n";
  EXPECT_NE(spice::readText(sourceFolder / "decks/header.sp"), spice::readText(otherDecks / "header.sp"));
  EXPECT_NE(projectDeck, rewordedDeck);
  EXPECT_NE(setup.headerText(sourceFolder / "decks"), setup.headerText(otherDecks));
  for (const auto& file : setup.modelFiles()) {
    EXPECT_NE(projectDeck.find(".include " + file.string()), std::string::npos) << file;
    EXPECT_NE(rewordedDeck.find(".include " + file.string()), std::string::npos) << file;
  }

  // Compare the keys
  std::string key = project.pointKey(first, first.points[0]);
  std::cout << "cache: key " << key << "\n";
  EXPECT_EQ(key, reworded.pointKey(second, second.points[0]));
  EXPECT_EQ(project.setupKey(), reworded.setupKey());

  // Simulate with the project's header, then find the result with the other
  std::cout << "cache: simulating with decks/header.sp\n";
  project.run({&first});
  EXPECT_EQ(project.statistics().simulated, 1u);
  EXPECT_EQ(project.statistics().cached, 0u);
  ASSERT_TRUE(first.results[0].contains("final"));
  ASSERT_TRUE(spice::Cache(folder / "cache").find(key).has_value());
  std::cout << "cache: running again with the reworded header\n";
  reworded.run({&second});
  EXPECT_EQ(reworded.statistics().cached, 1u);
  EXPECT_EQ(reworded.statistics().simulated, 0u);
  EXPECT_EQ(reworded.statistics().runs, 0u);
  EXPECT_FALSE(fs::exists(folder / "reworded"));
  EXPECT_EQ(boost::json::serialize(second.results[0]), boost::json::serialize(first.results[0]));
  if (!HasFailure()) fs::remove_all(folder);
}

TEST(CacheTest, HitsAcrossNetlistPaths) {
  const std::string missing = missingTools();
  ASSERT_TRUE(missing.empty()) << missing;
  fs::path folder = freshRunFolder();

  // Copy the netlist to another folder
  spice::Runner runner(spice::ModelSetup::forCorner("tt"), sourceFolder / "decks", folder / "runs", folder / "cache", 1);
  spice::Batch original = rcBatch("rc"), copy = rcBatch("rc");
  copy.netlist = folder / "elsewhere/rc.spice";
  spice::writeText(copy.netlist, original.netlistText);
  std::cout << "cache: " << original.netlist.string() << " against " << copy.netlist.string() << "\n";
  EXPECT_NE(runner.standaloneDeck(original, original.points[0]), runner.standaloneDeck(copy, copy.points[0]));
  EXPECT_EQ(runner.pointKey(original, original.points[0]), runner.pointKey(copy, copy.points[0]));
  if (!HasFailure()) fs::remove_all(folder);
}

TEST(CacheTest, MissesAfterNetlistChange) {
  const std::string missing = missingTools();
  ASSERT_TRUE(missing.empty()) << missing;
  fs::path folder = freshRunFolder();
  spice::Runner runner(spice::ModelSetup::forCorner("tt"), sourceFolder / "decks", folder / "runs", folder / "cache", 1);
  spice::Cache cache(folder / "cache");

  spice::Batch batch = rcBatch("rc");
  std::string key = runner.pointKey(batch, batch.points[0]);
  cache.store(key, boost::json::object{{"final", 1.0}});
  ASSERT_TRUE(cache.find(key).has_value());

  // Change one character of the netlist: 1k becomes 2k
  spice::Batch changed = rcBatch("rc");
  size_t at = changed.netlistText.find("1k");
  ASSERT_NE(at, std::string::npos);
  changed.netlistText[at] = '2';
  std::string changedKey = runner.pointKey(changed, changed.points[0]);
  std::cout << "cache: netlist with 2k gives " << changedKey << "\n";
  EXPECT_NE(changedKey, key);
  EXPECT_FALSE(cache.find(changedKey).has_value());

  // Run the changed netlist
  changed.netlist = folder / "changed/rc.spice";
  spice::writeText(changed.netlist, changed.netlistText);
  std::cout << "cache: running the changed netlist\n";
  runner.run({&changed});
  EXPECT_EQ(runner.statistics().cached, 0u);
  EXPECT_EQ(runner.statistics().simulated, 1u);
  ASSERT_TRUE(changed.results[0].contains("final"));
  EXPECT_NE(changed.results[0].at("final").as_double(), 1.0);

  // Flip one character of the body or setup key
  std::string body = runner.standaloneDeck(batch, batch.points[0]);
  std::string base = spice::cacheKey(body, batch.netlistText, runner.setupKey());
  EXPECT_EQ(base, spice::cacheKey(body, batch.netlistText, runner.setupKey()));
  std::string otherBody = body, otherSetup = runner.setupKey();
  otherBody[body.size() / 2] ^= 1;
  otherSetup.back() ^= 1;
  EXPECT_NE(base, spice::cacheKey(otherBody, batch.netlistText, runner.setupKey()));
  EXPECT_NE(base, spice::cacheKey(body, changed.netlistText, runner.setupKey()));
  EXPECT_NE(base, spice::cacheKey(body, batch.netlistText, otherSetup));
  if (!HasFailure()) fs::remove_all(folder);
}

TEST(CacheTest, MissesAfterModelSetupChange) {
  const std::string missing = missingTools();
  ASSERT_TRUE(missing.empty()) << missing;
  fs::path folder = freshRunFolder();
  spice::Cache cache(folder / "cache");
  spice::Batch batch = rcBatch("rc");
  auto typical = spice::ModelSetup::forCorner("tt");
  spice::Runner reference(typical, sourceFolder / "decks", folder / "runs", folder / "cache", 1);
  std::string key = reference.pointKey(batch, batch.points[0]);
  cache.store(key, boost::json::object{{"final", 1.0}});

  // Change corner, process, temperature or supply
  auto slow = spice::ModelSetup::forCorner("ss");
  auto process = typical;
  process.process = "ff";
  auto warmer = typical;
  warmer.temperature = 26;
  auto supply = typical;
  supply.vdd = 1.81;
  std::vector<std::pair<std::string, spice::ModelSetup>> changes = {
      {"corner ss", slow}, {"process ff", process}, {"temperature 26 C", warmer}, {"vdd 1.81 V", supply}};
  for (const auto& [name, setup] : changes) {
    spice::Runner runner(setup, sourceFolder / "decks", folder / "runs", folder / "cache", 1);
    std::string changed = runner.pointKey(batch, batch.points[0]);
    std::cout << "cache: " << name << " gives " << changed << "\n";
    EXPECT_NE(changed, key) << name;
    EXPECT_FALSE(cache.find(changed).has_value()) << name;
  }

  // Rebuild the same setup
  spice::Runner again(spice::ModelSetup::forCorner("tt"), sourceFolder / "decks", folder / "runs", folder / "cache", 1);
  EXPECT_EQ(again.pointKey(batch, batch.points[0]), key);
  EXPECT_TRUE(cache.find(key).has_value());
  if (!HasFailure()) fs::remove_all(folder);
}

TEST(CacheTest, CorruptEntryThrows) {
  fs::path folder = freshRunFolder();
  spice::Cache cache(folder / "cache");
  const std::string key = spice::sha256("corrupt entry case");
  cache.store(key, boost::json::object{{"delay", 1.5e-10}});
  ASSERT_TRUE(cache.find(key).has_value());
  EXPECT_DOUBLE_EQ(cache.find(key)->at("delay").as_double(), 1.5e-10);
  fs::path entry = onlyEntry(folder / "cache");
  ASSERT_FALSE(entry.empty());
  std::string good = spice::readText(entry);

  // Damage the entry six ways
  std::vector<std::pair<std::string, std::string>> damages = {{"truncated", good.substr(0, good.size() / 2)},
                                                              {"empty", ""},
                                                              {"not JSON", "delay 1.5e-10"},
                                                              {"an array", "[1.5e-10]"},
                                                              {"a number", "1.5e-10"},
                                                              {"trailing text", good + "x"}};
  for (const auto& [name, text] : damages) {
    std::ofstream(entry, std::ios::binary | std::ios::trunc) << text;
    std::string message;
    try {
      auto found = cache.find(key);
      message = found ? "returned " + boost::json::serialize(*found) : "reported a miss";
      ADD_FAILURE() << name << " entry " << message;
    } catch (const Error& error) {
      message = error.what();
    }
    std::cout << "  " << name << ": " << message << "\n";
  }

  // Refuse a key too short to name a file
  EXPECT_THROW(cache.find("abc"), Error);
  EXPECT_THROW(cache.store("abc", {}), Error);
  if (!HasFailure()) fs::remove_all(folder);
}

TEST(CacheTest, SpecialDeviceModelsLoadAndKey) {
  auto setup = spice::ModelSetup::forCorner("tt");

  // Find the special nfet as a whole word only
  std::string used = "X14 a b c VNB sky130_fd_pr__special_nfet_01v8 ad=0.0759 w=0.36 l=0.15\n";
  std::string longer = "X1 a b c VNB sky130_fd_pr__special_nfet_01v8_lvt w=0.36 l=0.15\n";
  std::string plain = "X1 a b c VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n";
  auto files = setup.deviceFiles(used);
  std::cout << "cache: the special nfet needs " << files.size() << " model files\n";
  ASSERT_EQ(files.size(), 2u);
  EXPECT_EQ(files[0].filename(), "sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice");
  EXPECT_EQ(files[1].filename(), "sky130_fd_pr__special_nfet_01v8__tt.pm3.spice");
  EXPECT_TRUE(setup.deviceFiles(longer).empty());
  EXPECT_TRUE(setup.deviceFiles(plain).empty());
  EXPECT_TRUE(setup.deviceFiles("").empty());

  // Fail on a process whose model file the kit lacks
  auto missing = setup;
  missing.process = "nokit";
  EXPECT_THROW(missing.deviceFiles(used), Error);

  // Key and include the files in the project's header only
  fs::path folder = freshRunFolder();
  spice::Runner runner(setup, sourceFolder / "decks", folder / "runs", folder / "cache", 1);
  spice::Batch batch = rcBatch("rc"), special = rcBatch("rc");
  special.deviceFiles = files;
  EXPECT_NE(runner.pointKey(batch, batch.points[0]), runner.pointKey(special, special.points[0]));
  std::string deck = runner.standaloneDeck(special, special.points[0]);
  for (const auto& file : files) EXPECT_NE(deck.find(".include " + file.string()), std::string::npos) << file;
  spice::Runner signoffHeader(setup, sourceFolder / "decks", folder / "runs", folder / "cache", 1);
  signoffHeader.useHeader("* another header\n");
  EXPECT_EQ(signoffHeader.standaloneDeck(special, special.points[0]).find("special_nfet"), std::string::npos);
  EXPECT_EQ(signoffHeader.pointKey(special, special.points[0]), runner.pointKey(special, special.points[0]));
  fs::remove_all(folder);
}
