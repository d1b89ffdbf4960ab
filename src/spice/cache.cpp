// Result cache keyed by deck
#include "spice/cache.h"

#include "common/error.h"
#include "spice/hash.h"

namespace vorcc::spice {

std::string cacheKey(const std::string& deckBody, const std::string& netlistText, const std::string& setupKey) {
  return sha256("deck\n" + deckBody + "\nnetlist\n" + netlistText + "\nsetup\n" + setupKey);
}

Cache::Cache(std::filesystem::path folder) : folder_(std::move(folder)) {}

std::filesystem::path Cache::pathFor(const std::string& key) const {
  if (key.size() < 8) throw Error("cache: bad key " + key);
  return folder_ / key.substr(0, 2) / (key + ".json");
}

std::optional<boost::json::object> Cache::find(const std::string& key) const {
  auto file = pathFor(key);
  if (!std::filesystem::exists(file)) return std::nullopt;
  boost::json::value value;
  try {
    value = boost::json::parse(readText(file));
  } catch (const std::exception& error) {
    throw Error("cache: unreadable entry " + file.string() + ": " + error.what());
  }
  if (!value.is_object()) throw Error("cache: entry is not an object: " + file.string());
  return value.as_object();
}

void Cache::store(const std::string& key, const boost::json::object& result) const {
  writeText(pathFor(key), boost::json::serialize(result));
}

}
