#include "replay.h"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace ubtau::stagebench {

namespace {

std::string number(double value) {
  char text[40];
  std::snprintf(text, sizeof text, "%.12g", value);
  return text;
}

}  // namespace

double relativeError(double value, double reference) {
  if (!std::isfinite(reference) || !(reference > 0) || !std::isfinite(value))
    throw std::invalid_argument("no relative error of " + number(value) + " against " + number(reference));
  return std::fabs(value - reference) / reference;
}

double ReplayRow::delayError() const { return relativeError(rebuiltDelay, rawDelay); }
double ReplayRow::slewError() const { return relativeError(rebuiltSlew, rawSlew); }

WorstReplay worstReplay(const std::vector<ReplayRow>& rows) {
  if (rows.empty())
    throw std::invalid_argument("no replay rows");
  WorstReplay worst{-1, 0, ""};
  for (size_t k = 0; k < rows.size(); ++k) {
    for (auto [figure, error] : {std::pair<const char*, double>{"delay", rows[k].delayError()},
                                 {"slew", rows[k].slewError()}})
      if (error > worst.error)
        worst = {error, k, figure};
  }
  return worst;
}

std::string betweenKey(const std::string& cell, const std::string& corner, const ReplayRow& row,
                       const std::string& figure, const std::string& kind) {
  if (kind != "between" && kind != "point")
    throw std::invalid_argument("replay kind '" + kind + "' is neither point nor between");
  auto space = row.arc.find(' ');
  if (space == std::string::npos)
    throw std::invalid_argument("arc '" + row.arc + "' has no edge");
  return "misses:" + cell + "/" + row.arc.substr(0, space) + ":" + row.arc.substr(space + 1) + ":" +
         std::to_string(row.slewIndex) + ":" + std::to_string(row.loadIndex) + "/stage-" + kind + "-" + figure + "-" +
         corner;
}

std::vector<std::string> missKeys(const std::string& pendingPath) {
  std::ifstream in(pendingPath);
  if (!in)
    throw std::runtime_error(pendingPath + ": cannot read the pending list");
  std::vector<std::string> keys;
  std::string line, key;
  while (std::getline(in, line)) {
    std::istringstream words(line);
    if (words >> key && key.rfind("misses:", 0) == 0)
      keys.push_back(key);
  }
  return keys;
}

MissVerdict judgeMisses(const std::vector<std::pair<std::string, bool>>& runKeys, const std::set<std::string>& listed) {
  // a key run more than once, once per held side state, is past when any run is
  std::vector<std::string> order;
  std::map<std::string, bool> past;
  for (const auto& [key, isPast] : runKeys) {
    auto found = past.find(key);
    if (found == past.end()) {
      order.push_back(key);
      past[key] = isPast;
    } else {
      found->second = found->second || isPast;
    }
  }

  MissVerdict verdict;
  for (const auto& key : order) {
    bool isListed = listed.count(key) > 0;
    if (past[key])
      (isListed ? verdict.listed : verdict.unlisted).push_back(key);
    else if (isListed)
      verdict.stale.push_back(key);
  }
  for (const auto& key : listed)
    if (!past.count(key))
      verdict.stale.push_back(key);
  return verdict;
}

std::set<std::string> listedBetween(const std::string& pendingPath, const std::string& cell,
                                    const std::string& corner, const std::string& kind) {
  std::set<std::string> keys;
  std::string prefix = "misses:" + cell + "/", suffix = "-" + corner;
  for (const auto& key : missKeys(pendingPath)) {
    if (key.rfind(prefix, 0) != 0)
      continue;
    auto check = key.substr(key.rfind('/') + 1);
    if (check.rfind("stage-" + kind + "-", 0) == 0 && check.size() > suffix.size() &&
        check.compare(check.size() - suffix.size(), suffix.size(), suffix) == 0)
      keys.insert(key);
  }
  return keys;
}

BetweenVerdict judgeBetween(const std::vector<ReplayRow>& rows, double limit, const std::set<std::string>& listed,
                            const std::string& cell, const std::string& corner, const std::string& kind) {
  std::vector<std::pair<std::string, bool>> runKeys;
  for (const auto& row : rows)
    for (auto [figure, error] : {std::pair<const char*, double>{"delay", row.delayError()},
                                 {"slew", row.slewError()}})
      runKeys.emplace_back(betweenKey(cell, corner, row, figure, kind), error > limit);
  return judgeMisses(runKeys, listed);
}

std::string pwlLines(const std::vector<std::pair<double, double>>& points, double shift) {
  if (points.empty())
    throw std::invalid_argument("a PWL source needs points");
  std::ostringstream text;
  double last = -1;
  for (const auto& [time, voltage] : points) {
    double shifted = time + shift;
    if (!std::isfinite(shifted) || !std::isfinite(voltage))
      throw std::invalid_argument("PWL point " + number(shifted) + " s, " + number(voltage) + " V is not a number");
    if (shifted < 0)
      throw std::invalid_argument("PWL point at " + number(shifted) + " s falls before the deck's start");
    if (!(shifted > last))
      throw std::invalid_argument("PWL point at " + number(shifted) + " s is not after the one before it at " +
                                  number(last) + " s");
    text << (last < 0 ? "" : "\n") << "+ " << number(shifted) << " " << number(voltage);
    last = shifted;
  }
  return text.str();
}

}  // namespace ubtau::stagebench
