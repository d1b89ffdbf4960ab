// Short Markdown reports
#pragma once
#include <boost/json.hpp>

#include <cstdint>
#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace vorcc::report {

// Fields of one comma-separated line, an empty last field kept
std::vector<std::string> splitCsv(std::string line);

// A finite number that fills its field, or a failure naming where
double csvNumber(const std::string& text, const std::string& where);

struct ReferenceRow {
  std::string cell, arc, table;
  double own = 0, kit = 0;  // ps
  std::string timingType;   // empty where the file has no timing_type column
};

// Reads signoff's models/reference.CORNER.csv; a missing column or an
// unparsed number fails, and so does a missing timing_type column when it is
// needed. A kit value must be positive, or nonzero in a constraint table.
std::vector<ReferenceRow> readReference(const std::string& csvText, bool needTimingType = false);

// Median of |own - kit| / kit in percent, per cell, over the delay and slew
// tables of the default groups (signoff names a when group's rows ARC@WHEN)
std::map<std::string, double> kitMedianByCell(const std::vector<ReferenceRow>& rows);
double median(std::vector<double> values);

// A value with the given number of decimals
std::string fixed(double value, int digits);

struct ArcError {
  std::string item;
  double tablePs = 0;
  double lowPs = 0, highPs = 0;  // ngspice over the side states that signoff ran
  bool delay = false;
  // A delay is compared with the slowest state. A slew is compared with the
  // range over the states, because the report does not say which state gave which slew.
  double errorPs() const;
  double errorPct() const;
};

// Delay and slew items of signoff's arcs check, on and between grid points
std::vector<ArcError> readArcErrors(const boost::json::value& report);

// Item counts and worst errors of signoff's arcs check, per cell
struct CellArcErrors {
  size_t delayItems = 0, slewItems = 0;
  double worstDelayPct = 0, worstSlewPct = 0;
};
std::map<std::string, CellArcErrors> worstArcErrorsByCell(const std::vector<ArcError>& errors);

struct StepTime {
  std::string step;
  double seconds = 0;
};

// Step times from the lines that .ci/run prints ("=== NAME: passed in S s")
std::vector<StepTime> readStepTimes(const std::string& log);

struct FirstCellsInput {
  std::string title = "First cells: clkbuf_8 and a221oi_1";
  std::string kind = "first-cells";            // the report kind that wrote the page
  boost::json::object run;                     // run.json of the whole run
  std::vector<boost::json::object> cells;      // result files
  boost::json::value signoff;                  // report.json
  std::vector<ReferenceRow> reference;
  std::vector<StepTime> ciSteps;
  std::string ciRun;                           // which run gave the step times
  std::string signoffRun;                      // which run gave report.json
  std::vector<std::string> libraryCells;       // cells written to the library
  std::map<std::string, std::map<std::string, double>> study;  // setting, cell, kit median %
  std::string studyRun;
  std::map<std::string, std::uintmax_t> committedBytes;  // cell file sizes in lib/cells, by cell
};

std::string firstCellsReport(const FirstCellsInput& input);

}
