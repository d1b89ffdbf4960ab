// Error histograms per arc class
#pragma once
#include <cstddef>
#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "liberty/reader.h"
#include "report/report.h"

namespace vorcc::report {

// Arc classes built so far, in the order of the page: the delay classes, then
// the timing checks
const std::vector<std::string>& arcClasses();

// Position in arcClasses; a class that is not there fails with its name
size_t arcClassIndex(const std::string& arcClass);

// Setup, hold, recovery, removal and pulse width, whose tables are constraints
bool isTimingCheck(const std::string& arcClass);

// Bin 0 lies below edges[0], bin k holds [edges[k-1], edges[k]) and the last
// bin holds edges.back() and above, so every finite value lands in exactly one bin
struct Bins {
  std::vector<double> edges;  // percent, increasing

  static Bins uniform(double low, double high, double width);
  size_t size() const { return edges.size() + 1; }
  size_t index(double percent) const;
  std::string label(size_t bin) const;
};

// Kit errors run to about 30%, direct-run errors to about 6%
Bins kitBins();
Bins directBins();

// Signed error against a direct run, in percent of max(|reference|, 40 ps)
constexpr double directFloorPs = 40;
double directError(double modelPs, double referencePs);

// One signed error, (model - reference) / reference in percent
struct ErrorEntry {
  std::string arcClass;
  size_t series = 0;  // column of the page, such as default or when groups, counted in seriesOf(arcClass)
  double percent = 0;
  std::string where;  // names the entry on the page
};

struct SeriesFigures {
  std::vector<size_t> counts;  // per bin
  size_t entries = 0;
  double median = 0, medianMagnitude = 0;
  double worst = 0;  // largest magnitude, signed; on a tie, the first entry
  std::string worstWhere;
};

struct ErrorSource {
  std::string key;    // stem of the plot files
  std::string title;  // heading on the page
  std::string text;   // paragraph under the heading
  Bins bins;
  std::vector<std::string> series;
  std::vector<std::string> checkSeries;  // columns of the timing check classes, where they differ
  std::vector<ErrorEntry> entries;
  std::map<std::string, std::string> emptyReasons;  // by class

  const std::vector<std::string>& seriesOf(const std::string& arcClass) const;
  SeriesFigures figures(const std::string& arcClass, size_t series) const;
  bool hasEntries(const std::string& arcClass) const;

  // Every entry's class is known and its column exists, or this fails
  void requireKnownColumns() const;
};

// Errors of the rows of signoff's models/reference.CORNER.csv against the kit.
// A constraint can be negative, so each error is a share of |kit|.
ErrorSource kitErrors(const std::vector<ReferenceRow>& rows);
ErrorSource readKitErrors(const std::filesystem::path& file);

// Class of a delay or slew item of signoff's arcs check, from its pin pair in
// the library. A pin pair with three_state_enable and three_state_disable groups
// gives three_state_enable, because signoff does not simulate the disable group.
// Any other pin pair with more than one timing type fails, and so does a timing check.
std::string arcClassOfItem(const std::string& item, const liberty::LibraryModel& library);

// A timing check item of signoff's arcs check (setup, hold, recovery, removal
// or pulse), which says whether the cell works at the table's value and gives
// no ngspice figure
struct CheckItem {
  std::string item;
  std::string arcClass;  // the one timing type of its pin pair that fits its kind
  bool passed = false;
};
bool isCheckItem(const std::string& item);
std::string checkClassOfItem(const std::string& item, const liberty::LibraryModel& library);
std::vector<CheckItem> readCheckItems(const boost::json::value& report, const liberty::LibraryModel& library);

// The delay and slew items as errors. The check items give no entry, only the
// reason that their classes are empty here.
ErrorSource arcErrors(const std::vector<ArcError>& errors, const liberty::LibraryModel& library,
                      const std::vector<CheckItem>& checks = {});

// Files named unseen_errors.csv, given or found under the given folders
std::vector<std::filesystem::path> findUnseenErrors(const std::vector<std::filesystem::path>& filesOrFolders);

// The nldm, ccs and check rows of unseen_errors.csv files. A check row holds a
// timing check table's value against a direct search, with the related pin's
// slew in slew_ns and the constrained pin's slew in load_pf. The ccs grid rows,
// which compare a vector with its own table entry, are counted and left out.
struct UnseenRead {
  std::vector<ErrorEntry> entries;
  size_t gridRows = 0;
};
UnseenRead readUnseenErrors(const std::string& csvText, const std::string& fileName);
ErrorSource unseenErrors(const std::vector<std::filesystem::path>& files);

// Reason of every class without entries: the library has no such group, or
// the files read hold none of its entries
void explainEmptyClasses(ErrorSource& source, const liberty::LibraryModel& library, const std::string& libraryName);

struct HistogramPage {
  std::string run;                  // names the run that gave the inputs
  std::vector<std::string> inputs;  // files read
  std::string plots;                // folder of the PNG files
  std::vector<ErrorSource> sources;
};

// Reads the three sources of a signoff run: models/reference.tt.csv and
// report.json of the signoff folder, and the unseen benches' files
HistogramPage collectHistograms(const std::filesystem::path& signoffFolder, const std::filesystem::path& libertyFile,
                                const std::vector<std::filesystem::path>& unseen, const std::string& run,
                                const std::string& plots);

std::string histogramReport(const HistogramPage& page);

// Writes KEY.dat and KEY.gp into the folder and runs gnuplot on the script.
// A missing gnuplot, a failed run or an empty picture fails.
std::filesystem::path drawHistograms(const ErrorSource& source, const std::filesystem::path& folder);

}
