#include "invariants/checks.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace ubtau::invariants {

namespace {

std::string picoseconds(double seconds) {
  char text[32];
  std::snprintf(text, sizeof text, "%.5g ps", seconds * 1e12);
  return text;
}

std::string plain(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.5g", value);
  return text;
}

class MissCollector {
 public:
  MissCollector(const std::string& caseName, const rctree::RcTree& tree) : caseName_(caseName), tree_(tree) {}

  void add(int node, const std::string& check, const std::string& values) {
    misses_.push_back({caseName_, tree_.name[node], check, values});
  }
  std::vector<Miss>& misses() { return misses_; }

 private:
  const std::string& caseName_;
  const rctree::RcTree& tree_;
  std::vector<Miss> misses_;
};

void momentChecks(MissCollector& collector, const rctree::RcTree& tree, const moments::Moments& moments,
                  const Margins& margins) {
  auto figures = moments::figures(moments);
  for (int i = 1; i < tree.size(); ++i) {
    double m1 = moments.m1[i];
    const auto& here = figures[i];

    // non-negative central moments
    if (here.mu2 < -margins.negative * m1 * m1)
      collector.add(i, "mu2", "mu2 " + plain(here.mu2) + " s^2, m1 " + plain(m1) + " s");
    if (here.mu3 < -margins.negative * std::fabs(m1 * m1 * m1))
      collector.add(i, "mu3", "mu3 " + plain(here.mu3) + " s^3, m1 " + plain(m1) + " s");

    // parent plus the transfer computed on its own
    auto sums = moments::additivityAt(tree, moments, i);
    if (std::fabs(sums.stagedMu2 - sums.mu2) > margins.additivity * m1 * m1 ||
        std::fabs(sums.stagedMu3 - sums.mu3) > margins.additivity * std::fabs(m1 * m1 * m1))
      collector.add(i, "additive",
                    "mu2 " + plain(sums.mu2) + " against " + plain(sums.stagedMu2) + " s^2, mu3 " + plain(sums.mu3) +
                        " against " + plain(sums.stagedMu3) + " s^3");
  }
}

}  // namespace

std::vector<Miss> checkMoments(const std::string& caseName, const rctree::RcTree& tree,
                               const moments::Moments& moments, const Margins& margins) {
  MissCollector collector(caseName, tree);
  momentChecks(collector, tree, moments, margins);
  return collector.misses();
}

std::vector<Miss> checkInvariants(const std::string& caseName, const rctree::RcTree& tree,
                                  const moments::Moments& moments, const TruthResult& truth,
                                  const Margins& margins) {
  if (truth.t50.size() != truth.inputs.size() || truth.area.size() != truth.inputs.size())
    throw std::invalid_argument(caseName + ": truth result has " + std::to_string(truth.t50.size()) +
                                " delay rows for " + std::to_string(truth.inputs.size()) + " inputs");
  for (size_t k = 0; k < truth.inputs.size(); ++k)
    if (static_cast<int>(truth.t50[k].size()) != tree.size() || static_cast<int>(truth.area[k].size()) != tree.size())
      throw std::invalid_argument(caseName + ": truth result of " + truth.inputs[k].name + " does not cover the tree");

  MissCollector collector(caseName, tree);
  momentChecks(collector, tree, moments, margins);

  auto figures = moments::figures(moments);
  auto gap = [&](size_t k, int node) { return (figures[node].elmore - truth.t50[k][node]) / figures[node].elmore; };
  for (size_t k = 0; k < truth.inputs.size(); ++k) {
    const std::string& input = truth.inputs[k].name;
    for (int i = 1; i < tree.size(); ++i) {
      const auto& here = figures[i];
      double t50 = truth.t50[k][i];
      double area = truth.area[k][i];
      double margin = margins.simulation * here.elmore;
      if (!std::isfinite(t50) || !std::isfinite(area) || !(here.elmore > 0))
        throw std::invalid_argument(caseName + ": no delay, area or Elmore delay at " + tree.name[i] + " for " +
                                    input);

      // bounds
      if (t50 > here.elmore + margin)
        collector.add(i, "upper-" + input, "t50 " + picoseconds(t50) + ", T_D " + picoseconds(here.elmore));
      if (t50 < here.lowerBound - margin)
        collector.add(i, "lower-" + input,
                      "t50 " + picoseconds(t50) + ", max(T_D - sigma, 0) " + picoseconds(here.lowerBound));

      // area
      if (std::fabs(area - here.elmore) > margin)
        collector.add(i, "area-" + input, "area " + picoseconds(area) + ", T_D " + picoseconds(here.elmore));

      // gap against the faster input
      if (k > 0 && gap(k, i) > gap(k - 1, i) + margins.simulation)
        collector.add(i, "gap-rise-" + input,
                      "gap " + plain(gap(k, i)) + " after " + plain(gap(k - 1, i)) + " at " +
                          truth.inputs[k - 1].name);

      // gap against the parent, below the root
      int parent = tree.parent[i];
      if (parent > 0 && gap(k, i) > gap(k, parent) + margins.simulation)
        collector.add(i, "gap-path-" + input,
                      "gap " + plain(gap(k, i)) + " under " + plain(gap(k, parent)) + " at " + tree.name[parent]);
    }
  }
  return collector.misses();
}

std::map<std::string, std::string> listedMisses(const std::string& pendingPath) {
  std::ifstream file(pendingPath);
  if (!file)
    throw std::runtime_error("cannot read the pending list " + pendingPath);

  std::map<std::string, std::string> listed;
  std::string line;
  int lineNumber = 0;
  while (std::getline(file, line)) {
    ++lineNumber;
    std::istringstream words(line);
    std::string key;
    if (!(words >> key) || key.rfind("misses:", 0) != 0)
      continue;
    if (key.find('*') != std::string::npos)
      throw std::runtime_error(pendingPath + ":" + std::to_string(lineNumber) + ": row " + key +
                               " is a pattern; a miss is listed by case, node and check");
    std::string reason;
    std::getline(words >> std::ws, reason);
    if (reason.empty())
      throw std::runtime_error(pendingPath + ":" + std::to_string(lineNumber) + ": row " + key +
                               " has no measured values");
    if (!listed.emplace(key, reason).second)
      throw std::runtime_error(pendingPath + ":" + std::to_string(lineNumber) + ": row " + key + " is listed twice");
  }
  return listed;
}

ListComparison compareWithList(const std::string& caseName, const std::vector<Miss>& misses,
                               const std::map<std::string, std::string>& listed, const CheckOwner& owns) {
  ListComparison result;
  std::string prefix = "misses:" + caseName + "/";
  std::map<std::string, bool> seen;
  for (const auto& [key, reason] : listed)
    if (key.rfind(prefix, 0) == 0 && owns(key.substr(key.rfind('/') + 1)))
      seen[key] = false;
  for (const auto& miss : misses) {
    auto found = seen.find(miss.key());
    if (found == seen.end())
      result.unlisted.push_back(miss);
    else
      found->second = true;
  }
  for (const auto& [key, missed] : seen)
    if (!missed)
      result.passing.push_back(key);
  return result;
}

Miss missFromKey(const std::string& key) {
  const std::string prefix = "misses:";
  auto first = key.find('/');
  auto last = key.rfind('/');
  if (key.rfind(prefix, 0) != 0 || first == std::string::npos || last <= first + 1 || first == prefix.size() ||
      last + 1 == key.size())
    throw std::invalid_argument("'" + key + "' is not misses:CASE/NODE/CHECK");
  return {key.substr(prefix.size(), first - prefix.size()), key.substr(first + 1, last - first - 1),
          key.substr(last + 1), ""};
}

bool isInvariantCheck(const std::string& check) {
  static const std::vector<std::string> whole = {"mu2", "mu3", "additive"};
  static const std::vector<std::string> perInput = {"lower-", "upper-", "area-", "gap-rise-", "gap-path-"};
  for (const auto& name : whole)
    if (check == name)
      return true;
  for (const auto& prefix : perInput)
    if (check.rfind(prefix, 0) == 0)
      return true;
  return false;
}

std::string ListComparison::describe() const {
  std::ostringstream out;
  for (const auto& miss : unlisted)
    out << "not listed: " << miss.key() << "   " << miss.values << "\n";
  for (const auto& key : passing)
    out << "listed but passes: " << key << "\n";
  return out.str();
}

}  // namespace ubtau::invariants
