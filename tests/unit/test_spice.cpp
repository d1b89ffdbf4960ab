// ngspice log, waveform, template and runner tests
#include <gtest/gtest.h>

#include "test_support.h"

#include <cstdlib>
#include <filesystem>
#include <functional>
#include <iostream>
#include <map>
#include <mutex>
#include <string>
#include <vector>

#include "common/error.h"
#include "spice/hash.h"
#include "spice/model_setup.h"
#include "spice/runner.h"
#include "spice/template.h"
#include "spice/waveform.h"

using vorcc::Error;
namespace fs = std::filesystem;
namespace spice = vorcc::spice;

namespace {

using vorcc::testing::errorOf;
using vorcc::testing::freshRunFolder;
using vorcc::testing::missingTools;

const fs::path sourceFolder = VORCC_SOURCE_DIR;
const fs::path caseFolder = sourceFolder / "tests/cases/spice";

void expectWaveformRejected(const std::string& text, const std::string& why) {
  std::string message = errorOf([&] { spice::parseWaveform(text, "case.dat"); });
  EXPECT_FALSE(message.empty()) << why << " was accepted";
  std::cout << "  " << why << ": " << (message.empty() ? "ACCEPTED" : message) << "\n";
}

// RC testbench with the runner's slots
const std::string rcCircuit =
    "* RC stage testbench\n"
    ".include {{netlist}}\n"
    "{{params}}\n"
    "Vin in 0 pwl(0 0 {t0} 0 {t0+rise} 1.8)\n"
    "Xstage in out rc_stage\n"
    "Cload out 0 {cload}\n";

spice::Point rcPoint(const std::string& id, double cload, double tstop) {
  spice::Point point;
  point.id = id;
  point.params = {{"t0", 0.1e-9}, {"rise", 0.1e-9}, {"cload", cload}, {"tstep", 10e-12}, {"tstop", tstop}};
  point.vectors = {"v(in)", "v(out)"};
  return point;
}

// The RC output has settled when it lies within 2% of the 1.8 V rail
bool rcSettled(const spice::Waveform& wave) { return wave.column("v(out)").back() > 0.98 * 1.8; }

}

TEST(WaveformParse, ReadsGoodTable) {
  std::cout << "waveform: three rows of two vectors as wrdata writes them\n";
  const std::string text =
      " time              v(A)              v(Y)             \n"
      " 0.0000000000e+00  0.0000000000e+00  1.7999999967e+00 \n"
      " 2.0000000000e-14  0.0000000000e+00  1.7999999967e+00 \n"
      " 4.0000000000e-14  9.0000000000e-01  1.2500000000e+00 \n";
  spice::Waveform wave = spice::parseWaveform(text, "good.dat");
  ASSERT_EQ(wave.names, (std::vector<std::string>{"v(A)", "v(Y)"}));
  ASSERT_EQ(wave.time.size(), 3u);
  EXPECT_DOUBLE_EQ(wave.time[2], 4e-14);
  EXPECT_DOUBLE_EQ(wave.column("v(A)")[2], 0.9);
  EXPECT_DOUBLE_EQ(wave.column("v(Y)")[0], 1.7999999967);
  EXPECT_TRUE(wave.has("v(Y)"));
  EXPECT_FALSE(wave.has("v(Z)"));
  EXPECT_THROW(wave.column("v(Z)"), Error);
}

TEST(WaveformParse, RejectsShortLongAndGarbledRows) {
  std::cout << "waveform: malformed tables must fail\n";
  const std::string header = " time v(a) v(b)\n";
  const std::string row = " 0 0 1.8\n";
  expectWaveformRejected(header + row + " 1e-12 0.1\n", "a row missing one value");
  expectWaveformRejected(header + row + " 1e-12 0.1 1.7 0.3\n", "a row with one value too many");
  expectWaveformRejected(header + row + "Error: no such vector b\n", "a log line among the rows");
  expectWaveformRejected(header + row + " 1e-12 0.1 1.7x\n", "a value with trailing text");
  expectWaveformRejected(header + row + " 1e-12 , 1.7\n", "a comma for a value");
}

TEST(WaveformParse, RejectsNonFiniteValues) {
  std::cout << "waveform: nan and inf are no voltages\n";
  const std::string header = " time v(a)\n 0 0\n";
  expectWaveformRejected(header + " 1e-12 nan\n", "a nan value");
  expectWaveformRejected(header + " 1e-12 -inf\n", "an -inf value");
  expectWaveformRejected(header + " inf 0.5\n", "an inf time");
}

TEST(WaveformParse, RejectsEmptyAndHeaderOnly) {
  std::cout << "waveform: a table without rows must fail\n";
  expectWaveformRejected("", "an empty file");
  expectWaveformRejected("\n  \n", "a file of blank lines");
  expectWaveformRejected(" time v(a) v(b)\n", "a header without rows");
  expectWaveformRejected(" time\n 0\n", "a header without vectors");
  fs::path missing = fs::temp_directory_path() / "vorcc_no_such_waveform.dat";
  fs::remove(missing);
  EXPECT_THROW(spice::readWaveform(missing), Error);
}

TEST(LogCheck, FindsFailedMeasure) {
  std::cout << "log: both lines of a failed .measure\n";
  EXPECT_EQ(spice::findLogError("No. of Data Rows : 2011\n\nError: measure  x  when(WHEN) : out of interval\n"),
            "Error: measure  x  when(WHEN) : out of interval");
  EXPECT_EQ(spice::findLogError("No. of Data Rows : 2011\n meas tran x when v(b)=5 failed!\n\n"),
            " meas tran x when v(b)=5 failed!");
  std::string segment = spice::readText(caseFolder / "measure_failed.log");
  EXPECT_EQ(spice::findLogError(segment), "Error: measure  x  when(WHEN) : out of interval");
}

TEST(LogCheck, FindsTimestepTooSmallAndMissingVector) {
  std::cout << "log: an aborted transient and a missing vector\n";
  const std::string timestep = "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node \"x\"";
  EXPECT_EQ(spice::findLogError("Initial Transient Solution\n" + timestep + "\n\n"), timestep);
  EXPECT_EQ(spice::findLogError("No. of Data Rows : 0\nError: no such vector zz\n  in term: v(zz)\n"),
            "Error: no such vector zz");
  std::string segment = spice::readText(caseFolder / "timestep_too_small.log");
  std::string first = spice::findLogError(segment);
  std::cout << "  first error of the aborted run: " << first << "\n";
  EXPECT_FALSE(first.empty());
}

TEST(LogCheck, CleanLogHasNoError) {
  std::cout << "log: a clean point of the kit inverter\n";
  EXPECT_EQ(spice::findLogError(spice::readText(caseFolder / "clean_point.log")), "");
  EXPECT_EQ(spice::findLogError(""), "");
}

TEST(LogCheck, SplitsPointsAndPlacesErrors) {
  std::cout << "log: segments follow the point markers\n";
  const std::string quiet = "No. of Data Rows : 100\n";
  const std::string broken = "Error: no such vector v(nowhere)\n";
  std::string log = "Circuit: * loop\n" + spice::beginMarker(0) + "\n" + quiet + spice::endMarker(0) + "\n" +
                    spice::beginMarker(1) + "\n" + broken + spice::endMarker(1) + "\n" + spice::beginMarker(2) +
                    "\n" + quiet + spice::endMarker(2) + "\n";
  auto segments = spice::splitPointLogs(log, 3);
  ASSERT_EQ(segments.size(), 3u);
  EXPECT_EQ(segments[0], quiet);
  EXPECT_EQ(segments[2], quiet);

  // Check the error lands in point 1 only
  EXPECT_EQ(spice::findLogError(segments[0]), "");
  EXPECT_EQ(spice::findLogError(segments[1]), "Error: no such vector v(nowhere)");
  EXPECT_EQ(spice::findLogError(segments[2]), "");

  // Keep point 11's markers apart from point 1's
  std::string eleven = spice::beginMarker(0) + "\n" + spice::endMarker(0) + "\n" + spice::beginMarker(11) + "\n" +
                       spice::endMarker(11) + "\n";
  EXPECT_THROW(spice::splitPointLogs(eleven, 2), Error);
}

TEST(LogCheck, SplitFailsOnMissingMarkerOrEarlyError) {
  std::cout << "log: a missing end marker, a missing point and an error before the first point\n";
  std::string noEnd = spice::beginMarker(0) + "\nok\n" + spice::endMarker(0) + "\n" + spice::beginMarker(1) +
                      "\ntran simulation(s) aborted\n";
  std::string message = errorOf([&] { spice::splitPointLogs(noEnd, 2); });
  std::cout << "  " << message << "\n";
  EXPECT_NE(message.find("point 1"), std::string::npos) << message;

  std::string onePoint = spice::beginMarker(0) + "\nok\n" + spice::endMarker(0) + "\n";
  EXPECT_NO_THROW(spice::splitPointLogs(onePoint, 1));
  EXPECT_THROW(spice::splitPointLogs(onePoint, 2), Error);
  EXPECT_THROW(spice::splitPointLogs("", 1), Error);

  std::string early = "Error: unknown subckt: xdut a y inv\n" + onePoint;
  EXPECT_THROW(spice::splitPointLogs(early, 1), Error);
}

TEST(Template, RendersEveryName) {
  std::cout << "template: every name filled, every value used\n";
  EXPECT_EQ(spice::render("R1 {{a}} {{b}} {{a}}k", {{"a", "in"}, {"b", "out"}}), "R1 in out ink");
  EXPECT_EQ(spice::render("no slots", {}), "no slots");
  EXPECT_EQ(spice::spiceNumber(1.6e-8), "1.6e-08");
  EXPECT_EQ(spice::spiceNumber(0.1 + 0.2), "0.3");
}

TEST(Template, UnknownUnusedAndUnterminatedNamesFail) {
  std::cout << "template: an unknown, an unused and an unterminated name\n";
  for (const auto& [text, values] : std::vector<std::pair<std::string, std::map<std::string, std::string>>>{
           {"R1 {{a}} {{b}}", {{"a", "in"}}},
           {"R1 {{a}}", {{"a", "in"}, {"b", "out"}}},
           {"R1 {{a", {{"a", "in"}}},
           {"R1 {{}}", {}}}) {
    std::string message = errorOf([&] { spice::render(text, values); });
    std::cout << "  \"" << text << "\": " << (message.empty() ? "ACCEPTED" : message) << "\n";
    EXPECT_FALSE(message.empty()) << text;
  }
}

TEST(RunnerTest, DoublesShortWindowThenFailsNamingDeck) {
  const std::string missing = missingTools();
  ASSERT_TRUE(missing.empty()) << missing;
  fs::path folder = freshRunFolder();

  // One RC point settles between 4 and 8 ns, the other (tau 1 us) never does
  spice::Batch batch;
  batch.name = "window";
  batch.circuit = rcCircuit;
  batch.netlist = caseFolder / "rc.spice";
  const double firstWindow = 1e-9;
  batch.points = {rcPoint("settles", 1.5e-12, firstWindow), rcPoint("never", 1e-9, firstWindow)};
  std::mutex lock;
  std::map<std::string, std::vector<double>> windows;
  batch.measure = [&](const spice::Point& point, const spice::Waveform& wave) {
    {
      std::lock_guard<std::mutex> guard(lock);
      windows[point.id].push_back(point.params.at("tstop"));
    }
    std::cout << "  measure " << point.id << " at tstop " << point.params.at("tstop") << " s: v(out) "
              << wave.column("v(out)").back() << " V\n";
    if (!rcSettled(wave)) throw spice::WindowTooShort("v(out) at " + std::to_string(wave.column("v(out)").back()));
    return boost::json::object{{"final", wave.column("v(out)").back()}};
  };

  spice::Runner runner(spice::ModelSetup::forCorner("tt"), sourceFolder / "decks", folder / "runs", folder / "cache", 1);
  std::cout << "runner: two points, window " << firstWindow << " s, at most " << spice::Runner::windowDoublings
            << " doublings\n";
  std::string message = errorOf([&] { runner.run({&batch}); });
  std::cout << "runner said: " << message << "\n";

  // Check three doublings for the settling point
  std::vector<double> expected = {1e-9, 2e-9, 4e-9, 8e-9};
  ASSERT_EQ(windows["settles"].size(), expected.size());
  for (size_t i = 0; i < expected.size(); ++i) EXPECT_DOUBLE_EQ(windows["settles"][i], expected[i]);
  ASSERT_TRUE(batch.results[0].contains("final"));
  EXPECT_GT(batch.results[0].at("final").as_double(), 0.98 * 1.8);

  // Check the unsettled point's failure names it and its deck
  ASSERT_EQ(windows["never"].size(), size_t(spice::Runner::windowDoublings + 1));
  EXPECT_DOUBLE_EQ(windows["never"].back(), firstWindow * (1 << spice::Runner::windowDoublings));
  ASSERT_FALSE(message.empty()) << "a point that never settles passed";
  EXPECT_NE(message.find("point never"), std::string::npos) << message;
  EXPECT_EQ(message.find("point settles"), std::string::npos) << message;
  EXPECT_NE(message.find(std::to_string(spice::Runner::windowDoublings) + " window doublings"), std::string::npos)
      << message;
  size_t at = message.find("(deck ");
  ASSERT_NE(at, std::string::npos) << message;
  fs::path deck = message.substr(at + 6, message.find(')', at) - at - 6);
  ASSERT_TRUE(fs::exists(deck)) << deck;
  std::string deckText = spice::readText(deck);
  EXPECT_NE(deckText.find("tran 1e-11 1.6e-08"), std::string::npos) << "deck lacks the grown window";
  EXPECT_EQ(runner.statistics().windowRetries, 3u * 2 + 1);

  // Rerun the named deck alone
  std::cout << "runner: running " << deck.string() << " alone\n";
  std::string command = "cd '" + deck.parent_path().string() + "' && OMP_NUM_THREADS=1 ngspice -b -o alone.log '" +
                        deck.filename().string() + "' > /dev/null 2>&1";
  ASSERT_EQ(std::system(command.c_str()), 0);
  spice::Waveform alone = spice::readWaveform(deck.parent_path() / "point.dat");
  EXPECT_EQ(spice::findLogError(spice::readText(deck.parent_path() / "alone.log")), "");
  EXPECT_NEAR(alone.time.back(), 16e-9, 1e-15);
  alone.names = {"v(in)", "v(out)"};
  EXPECT_FALSE(rcSettled(alone));
  if (!HasFailure()) fs::remove_all(folder);
}

TEST(RunnerTest, FailedAnalysisNamesItsPoint) {
  const std::string missing = missingTools();
  ASSERT_TRUE(missing.empty()) << missing;
  fs::path folder = freshRunFolder();

  // Give p2 a zero transient step, which ngspice refuses
  spice::Batch batch;
  batch.name = "analysis";
  batch.circuit = rcCircuit;
  batch.netlist = caseFolder / "rc.spice";
  for (int index = 0; index < 5; ++index) {
    batch.points.push_back(rcPoint("p" + std::to_string(index), (index + 1) * 0.1e-12, 4e-9));
    if (index == 2) batch.points.back().params["tstep"] = 0;
  }
  batch.measure = [](const spice::Point&, const spice::Waveform& wave) {
    return boost::json::object{{"final", wave.column("v(out)").back()}};
  };

  spice::Runner runner(spice::ModelSetup::forCorner("tt"), sourceFolder / "decks", folder / "runs", folder / "cache", 1);
  std::cout << "runner: five points, p2 with tran step 0\n";
  std::string message = errorOf([&] { runner.run({&batch}); });
  std::cout << "runner said: " << message << "\n";
  ASSERT_FALSE(message.empty()) << "a failed analysis passed";
  EXPECT_NE(message.find("1 point(s) failed"), std::string::npos) << message;
  EXPECT_NE(message.find("point p2:"), std::string::npos) << message;
  for (const char* other : {"point p0:", "point p1:", "point p3:", "point p4:"})
    EXPECT_EQ(message.find(other), std::string::npos) << other << " blamed: " << message;
  for (size_t index : {0u, 1u, 3u, 4u}) EXPECT_TRUE(batch.results[index].contains("final")) << "p" << index;
  if (!HasFailure()) fs::remove_all(folder);
}

TEST(RunnerTest, MissingVectorNamesItsPoint) {
  const std::string missing = missingTools();
  ASSERT_TRUE(missing.empty()) << missing;
  fs::path folder = freshRunFolder();

  // Save a missing node in p1
  spice::Batch batch;
  batch.name = "vector";
  batch.circuit = rcCircuit;
  batch.netlist = caseFolder / "rc.spice";
  for (int index = 0; index < 3; ++index) batch.points.push_back(rcPoint("p" + std::to_string(index), 0.2e-12, 4e-9));
  batch.points[1].vectors = {"v(in)", "v(nowhere)"};
  batch.measure = [](const spice::Point&, const spice::Waveform& wave) {
    return boost::json::object{{"final", wave.column(wave.names.back()).back()}};
  };

  spice::Runner runner(spice::ModelSetup::forCorner("tt"), sourceFolder / "decks", folder / "runs", folder / "cache", 1);
  std::cout << "runner: three points, p1 saves v(nowhere)\n";
  std::string message = errorOf([&] { runner.run({&batch}); });
  std::cout << "runner said: " << message << "\n";
  ASSERT_FALSE(message.empty()) << "a missing vector passed";
  EXPECT_NE(message.find("point p1:"), std::string::npos) << message;
  EXPECT_EQ(message.find("point p0:"), std::string::npos) << message;
  EXPECT_EQ(message.find("point p2:"), std::string::npos) << message;
  if (!HasFailure()) fs::remove_all(folder);
}
