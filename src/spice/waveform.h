// ngspice wrdata tables and log checks
#pragma once
#include <filesystem>
#include <string>
#include <vector>

namespace vorcc::spice {

struct Waveform {
  std::vector<std::string> names;            // vector names after the scale
  std::vector<double> time;                  // scale column
  std::vector<std::vector<double>> columns;  // one per name

  const std::vector<double>& column(const std::string& name) const;
  bool has(const std::string& name) const;
};

// Reads a table written with wr_singlescale and wr_vecnames. A short row, a
// non-numeric field or a missing header fails.
Waveform parseWaveform(const std::string& text, const std::string& source);
Waveform readWaveform(const std::filesystem::path& file);

// Returns the first line of a log that reports an error, a failed measure or
// an aborted analysis, or an empty string when there is none.
std::string findLogError(const std::string& log);

// Splits a loop deck's log at the point markers. Fails on a point whose
// markers are missing and on an error before the first point; each segment
// is checked on its own by the caller.
std::vector<std::string> splitPointLogs(const std::string& log, size_t points);

std::string beginMarker(size_t index);
std::string endMarker(size_t index);

}
