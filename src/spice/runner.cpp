// ngspice worker pool
#include "spice/runner.h"

#include <algorithm>
#include <atomic>
#include <cstdlib>
#include <iostream>
#include <mutex>
#include <sstream>
#include <thread>

#include "common/error.h"
#include "spice/hash.h"
#include "spice/template.h"

namespace vorcc::spice {

std::string paramLine(const std::map<std::string, double>& params) {
  if (params.empty()) return "";
  std::string line = ".param";
  for (const auto& [name, value] : params) line += " " + name + "=" + spiceNumber(value);
  return line;
}

Runner::Runner(ModelSetup setup, std::filesystem::path decks, std::filesystem::path runRoot,
               std::filesystem::path cacheFolder, int jobs, size_t chunkLimit)
    : setup_(std::move(setup)),
      decks_(std::move(decks)),
      runRoot_(std::move(runRoot)),
      cache_(std::move(cacheFolder)),
      jobs_(std::max(1, jobs)),
      chunkLimit_(std::max<size_t>(1, chunkLimit)) {
  setupKey_ = setup_.key();
  header_ = setup_.headerText(decks_);
}

static std::string analysisLine(const Point& point) {
  if (point.analysis == "op") return "op";
  if (point.analysis == "ac") {
    auto frequency = point.params.find("frequency");
    if (frequency == point.params.end() || !(frequency->second > 0))
      throw Error("point " + point.id + ": ac needs a positive frequency");
    return "ac lin 1 " + spiceNumber(frequency->second) + " " + spiceNumber(frequency->second);
  }
  if (point.analysis != "tran") throw Error("point " + point.id + ": unknown analysis " + point.analysis);
  auto step = point.params.find("tstep"), stop = point.params.find("tstop");
  if (step == point.params.end() || stop == point.params.end())
    throw Error("point " + point.id + ": tran needs tstep and tstop");
  return "tran " + spiceNumber(step->second) + " " + spiceNumber(stop->second);
}

static std::string vectorList(const Point& point) {
  if (point.vectors.empty()) throw Error("point " + point.id + ": no vectors to save");
  std::string list;
  for (const auto& vector : point.vectors) list += " " + vector;
  return list;
}

std::string Runner::circuitFor(const Batch& batch, const Point& point, bool forKey) const {
  // Key the netlist by its text, not its path, so that another checkout or a
  // signoff bench finds the same entry
  return render(batch.circuit, {{"params", paramLine(point.params)},
                                {"netlist", forKey ? std::string("<netlist>") : batch.netlist.string()}});
}

std::string Runner::pointKey(const Batch& batch, const Point& point) const {
  std::string body = circuitFor(batch, point, true) + "\n" +
                     analysisLine(point) + "\nsave" + vectorList(point) + "\n";
  if (!batch.measureKey.empty()) body += "* measure " + batch.measureKey + "\n";
  return cacheKey(body, batch.netlistText, setupKey_ + ModelSetup::filesKey(batch.deviceFiles));
}

// The project's header gains the special device models of the batch's
// netlist. Another header is taken as it is, because ngspice warns on a
// subcircuit defined twice.
std::string Runner::headerFor(const Batch& batch) const {
  if (!ownHeader_) return header_;
  std::string text = header_;
  for (const auto& file : batch.deviceFiles) text += "\n.include " + file.string();
  return text;
}

std::string Runner::standaloneDeck(const Batch& batch, const Point& point) const {
  return "* vorcc point deck\n" + headerFor(batch) + "\n" +
         circuitFor(batch, point, false) + "\n.control\nset wr_singlescale\n"
         "set wr_vecnames\nsave" + vectorList(point) + "\n" + analysisLine(point) + "\nwrdata point.dat" +
         vectorList(point) + "\nquit\n.endc\n.end\n";
}

std::string Runner::loopDeck(const std::vector<Task>& chunk) const {
  const Batch& batch = *chunk.front().batch;
  // The title is echoed into the log, so it holds nothing that the log check could mistake for an error
  std::string deck = "* vorcc loop deck\n";
  deck += headerFor(batch) + "\n";
  deck += circuitFor(batch, chunk.front().simulated, false) + "\n";
  deck += ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=10\n";
  for (size_t index = 0; index < chunk.size(); ++index) {
    const Point& point = chunk[index].simulated;
    deck += "echo \"" + beginMarker(index) + "\"\n";
    for (const auto& [name, value] : point.params) deck += "alterparam " + name + "=" + spiceNumber(value) + "\n";
    deck += "reset\nsave" + vectorList(point) + "\n" + analysisLine(point) + "\n";
    deck += "wrdata point_" + std::to_string(index) + ".dat" + vectorList(point) + "\n";
    deck += "destroy all\necho \"" + endMarker(index) + "\"\n";
  }
  deck += "quit\n.endc\n.end\n";
  return deck;
}

void Runner::runChunk(std::vector<Task>& chunk, const std::filesystem::path& folder, std::vector<Task>& retry,
                      std::vector<std::string>& failures) {
  std::filesystem::remove_all(folder);
  std::filesystem::create_directories(folder);
  writeText(folder / "deck.sp", loopDeck(chunk));
  // Let ngspice write its own log, because stderr and buffered stdout
  // interleave out of order and would put an error into the wrong point
  std::string command =
      "cd '" + folder.string() + "' && OMP_NUM_THREADS=1 ngspice -b -o ngspice.log deck.sp > console.txt 2>&1";
  int status = std::system(command.c_str());
  std::string log = std::filesystem::exists(folder / "ngspice.log") ? readText(folder / "ngspice.log") : "";
  std::string console = std::filesystem::exists(folder / "console.txt") ? readText(folder / "console.txt") : "";

  auto fail = [&](const Task& task, const std::string& why) {
    auto deck = folder / ("point_" + task.simulated.id + ".sp");
    writeText(deck, standaloneDeck(*task.batch, task.simulated));
    failures.push_back(task.batch->name + " point " + task.simulated.id + ": " + why + " (deck " + deck.string() + ")");
  };

  std::vector<std::string> segments;
  try {
    if (status != 0) throw Error("ngspice exited with status " + std::to_string(status));
    // ngspice announces the log file on the console in words that the log check would catch
    std::string consoleRest;
    {
      std::istringstream lines(console);
      for (std::string line; std::getline(lines, line);)
        if (line.rfind("Comments and warnings go to log-file:", 0) != 0) consoleRest += line + "\n";
    }
    std::string problem = findLogError(consoleRest);
    if (!problem.empty()) throw Error("ngspice console: " + problem);
    segments = splitPointLogs(log, chunk.size());
  } catch (const std::exception& error) {
    for (auto& task : chunk) fail(task, error.what());
    return;
  }

  for (size_t index = 0; index < chunk.size(); ++index) {
    Task& task = chunk[index];
    auto data = folder / ("point_" + std::to_string(index) + ".dat");
    try {
      std::string problem = findLogError(segments[index]);
      if (!problem.empty()) throw Error("ngspice: " + problem);
      Waveform wave = readWaveform(data);
      // An AC vector is written as its real and imaginary parts, each under the vector's name
      std::vector<std::string> names;
      for (const auto& vector : task.simulated.vectors)
        names.insert(names.end(), task.simulated.analysis == "ac" ? 2 : 1, vector);
      if (wave.names.size() != names.size())
        throw Error("waveform holds " + std::to_string(wave.names.size()) + " columns, expected " +
                    std::to_string(names.size()));
      wave.names = names;
      boost::json::object result = task.batch->measure(task.simulated, wave);
      const Point& original = task.batch->points[task.point];
      cache_.store(pointKey(*task.batch, original), result);
      task.batch->results[task.point] = std::move(result);
      std::filesystem::remove(data);
    } catch (const WindowTooShort& error) {
      if (task.doublings >= windowDoublings) {
        fail(task, std::string("output not settled after ") + std::to_string(windowDoublings) +
                       " window doublings: " + error.what());
      } else {
        Task next = task;
        next.doublings++;
        next.simulated.params["tstop"] *= 2;
        retry.push_back(next);
      }
      std::filesystem::remove(data);
    } catch (const std::exception& error) {
      fail(task, error.what());
    }
  }
}

void Runner::run(std::vector<Batch*> batches) {
  std::vector<Task> tasks;
  for (Batch* batch : batches) {
    batch->netlistText = readText(batch->netlist);
    batch->deviceFiles = setup_.deviceFiles(batch->netlistText);
    batch->results.assign(batch->points.size(), {});
    for (size_t index = 0; index < batch->points.size(); ++index) {
      statistics_.points++;
      auto cached = cache_.find(pointKey(*batch, batch->points[index]));
      if (cached) {
        statistics_.cached++;
        batch->results[index] = *cached;
      } else {
        tasks.push_back({batch, index, batch->points[index], 0});
      }
    }
  }

  std::vector<std::string> failures;
  for (int round = 0; !tasks.empty(); ++round) {
    // Split into chunks of one batch each, enough to keep every worker busy
    size_t size = std::min(chunkLimit_, std::max<size_t>(1, (tasks.size() + jobs_ - 1) / jobs_));
    std::vector<std::vector<Task>> chunks;
    for (size_t start = 0; start < tasks.size();) {
      std::vector<Task> chunk;
      Batch* batch = tasks[start].batch;
      while (start < tasks.size() && tasks[start].batch == batch && chunk.size() < size) chunk.push_back(tasks[start++]);
      chunks.push_back(std::move(chunk));
    }
    statistics_.runs += chunks.size();
    for (const auto& chunk : chunks) {
      statistics_.simulated += chunk.size();
      const std::string& name = chunk.front().batch->name;
      statistics_.simulatedByCell[name.substr(0, name.find('/'))] += chunk.size();
    }
    if (round > 0) statistics_.windowRetries += tasks.size();
    std::cerr << "ngspice: " << tasks.size() << " points in " << chunks.size() << " runs"
              << (round ? " (grown windows)" : "") << "\n";

    std::vector<Task> retry;
    std::mutex lock;
    std::atomic<size_t> next{0};
    std::vector<std::thread> workers;
    for (int worker = 0; worker < jobs_; ++worker) {
      workers.emplace_back([&] {
        while (true) {
          size_t index = next++;
          if (index >= chunks.size()) return;
          std::vector<Task> localRetry;
          std::vector<std::string> localFailures;
          auto folder = runRoot_ / chunks[index].front().batch->name /
                        ("r" + std::to_string(round) + "_c" + std::to_string(index));
          try {
            runChunk(chunks[index], folder, localRetry, localFailures);
          } catch (const std::exception& error) {
            localFailures.push_back(folder.string() + ": " + error.what());
          }
          std::lock_guard<std::mutex> guard(lock);
          retry.insert(retry.end(), localRetry.begin(), localRetry.end());
          failures.insert(failures.end(), localFailures.begin(), localFailures.end());
        }
      });
    }
    for (auto& thread : workers) thread.join();
    tasks = std::move(retry);
  }

  if (!failures.empty()) {
    std::string message = std::to_string(failures.size()) + " point(s) failed:";
    for (size_t i = 0; i < failures.size() && i < 20; ++i) message += "\n  " + failures[i];
    throw Error(message);
  }
}

}
