// ngspice worker pool
#pragma once
#include <boost/json.hpp>

#include <filesystem>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "spice/cache.h"
#include "spice/model_setup.h"
#include "spice/waveform.h"

namespace vorcc::spice {

// Thrown by a measurement when the window ended before the output settled
struct WindowTooShort : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Point {
  std::string id;
  std::map<std::string, double> params;  // alterparam values
  std::string analysis = "tran";         // "tran" (uses tstep and tstop), "op" or "ac" (one frequency)
  std::vector<std::string> vectors;      // written with wrdata
};

using Measure = std::function<boost::json::object(const Point&, const Waveform&)>;

struct Batch {
  std::string name;         // run folder below the run root
  std::string circuit;      // deck body with {{params}} and {{netlist}} slots
  std::filesystem::path netlist;
  std::string netlistText;  // read by the runner
  std::vector<std::filesystem::path> deviceFiles;  // special device models the netlist needs, found by the runner
  std::vector<Point> points;
  Measure measure;
  // Revision of the measurement, part of the cache key, so that a changed measurement misses old entries
  std::string measureKey;
  std::vector<boost::json::object> results;  // filled by the runner, in point order
};

struct RunStatistics {
  size_t points = 0;
  size_t cached = 0;
  size_t simulated = 0;
  size_t runs = 0;
  size_t windowRetries = 0;
  std::map<std::string, size_t> simulatedByCell;  // by the batch name's first part, retries counted again
};

class Runner {
 public:
  Runner(ModelSetup setup, std::filesystem::path decks, std::filesystem::path runRoot,
         std::filesystem::path cacheFolder, int jobs, size_t chunkLimit = 120);

  // Loads the models through another header (a signoff bench's), keyed by the same setup; that
  // header must load any special device models itself
  void useHeader(const std::string& text) {
    header_ = text;
    ownHeader_ = false;
  }

  // Simulates every point that is not cached. Throws, naming the point and
  // its stand-alone deck, when any point fails.
  void run(std::vector<Batch*> batches);

  std::string standaloneDeck(const Batch& batch, const Point& point) const;
  std::string pointKey(const Batch& batch, const Point& point) const;
  const RunStatistics& statistics() const { return statistics_; }
  const std::string& setupKey() const { return setupKey_; }

  static constexpr int windowDoublings = 4;

 private:
  struct Task {
    Batch* batch;
    size_t point;
    Point simulated;  // the point with its grown window
    int doublings = 0;
  };
  std::string loopDeck(const std::vector<Task>& chunk) const;
  std::string headerFor(const Batch& batch) const;
  std::string circuitFor(const Batch& batch, const Point& point, bool forKey) const;
  void runChunk(std::vector<Task>& chunk, const std::filesystem::path& folder, std::vector<Task>& retry,
                std::vector<std::string>& failures);

  ModelSetup setup_;
  std::filesystem::path decks_;
  std::filesystem::path runRoot_;
  Cache cache_;
  int jobs_;
  size_t chunkLimit_;
  std::string setupKey_;
  std::string header_;
  bool ownHeader_ = true;
  RunStatistics statistics_;
};

std::string paramLine(const std::map<std::string, double>& params);

}
