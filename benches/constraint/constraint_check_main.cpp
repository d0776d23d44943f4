// The constraint and pulse-width tables of a written library between their grid points: at each midpoint and
// grid-cell centre (and each grid point of the clock's pulse) the characteriser's own pass test runs at the two
// ends of 5% or 2 ps around the table's value, and a point that it does not bracket is searched in full
#include <boost/program_options.hpp>

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <functional>
#include <map>
#include <set>
#include <sstream>

#include "charact/async_constraint.h"
#include "charact/cell_context.h"
#include "charact/data_constraint.h"
#include "charact/pulse_width.h"
#include "charact/search.h"
#include "charact/worker.h"
#include "constraint_check.h"
#include "liberty/liberty.h"
#include "replay.h"

namespace options = boost::program_options;
using namespace ubtau;
using constraintbench::BetweenResult;
using constraintbench::ConstraintTable;

namespace {

constexpr double pico = 1e-12;

std::string number(double value, const char* format) {
  char text[48];
  std::snprintf(text, sizeof text, format, value);
  return text;
}

std::vector<std::string> words(const std::string& text) {
  std::vector<std::string> list;
  std::istringstream in(text);
  for (std::string word; std::getline(in, word, ',');)
    if (!word.empty())
      list.push_back(word);
  return list;
}

// A table is run when no filter is given or its name starts with one
bool chosen(const ConstraintTable& table, const std::vector<std::string>& filters) {
  if (filters.empty())
    return true;
  for (const auto& filter : filters)
    if (table.name().rfind(filter, 0) == 0)
      return true;
  return false;
}

bool isClockPulse(const charact::CellContext& cell, const ConstraintTable& table) {
  return table.pulse() && table.pin == cell.model().clock();
}

// The pass tests of one table at one point, one a side state that its value is the greatest over: the
// clock's pulse captures 0, then 1
std::vector<charact::PointTest> pointTests(const charact::CellContext& cell, charact::Worker& worker,
                                           const ConstraintTable& table, double x, double y) {
  const auto& model = cell.model();
  bool rising = table.type == "rise_constraint";
  if (table.timingType == "setup_rising" || table.timingType == "hold_rising") {
    if (table.related != model.clock())
      throw std::runtime_error(table.name() + ": relates to " + table.related + ", not the clock");
    charact::DataConstraint constraint(cell);
    constraint.load(worker);
    return constraint.pointTests(worker, table.pin, table.timingType == "hold_rising", rising, x, y);
  }
  if (table.timingType == "recovery_rising" || table.timingType == "removal_rising") {
    const auto& pin = model.async(table.pin);
    // the release is the constrained edge: a rise for an active-low pin
    if (rising == pin.activeLevel)
      throw std::runtime_error(table.name() + ": the release of " + pin.name + " is the other edge");
    charact::AsyncConstraint constraint(cell);
    constraint.load(worker, pin);
    return {constraint.pointTest(worker, pin, table.timingType == "removal_rising", x, y)};
  }
  charact::PulseWidth pulse(cell);
  if (isClockPulse(cell, table)) {
    pulse.loadClock(worker);
    return {pulse.clockPulseTest(worker, rising, false, x), pulse.clockPulseTest(worker, rising, true, x)};
  }
  const auto& pin = model.async(table.pin);
  if (rising != pin.activeLevel)
    throw std::runtime_error(table.name() + ": the pulse of " + pin.name + " asserts it on the other edge");
  pulse.loadAsync(worker, pin);
  std::vector<charact::PointTest> tests;
  for (const auto& state : pulse.sideStates())
    tests.push_back(pulse.asyncPulseTest(worker, pin, state, x));
  return tests;
}

size_t sideCount(const charact::CellContext& cell, const ConstraintTable& table) {
  if (table.timingType == "setup_rising" || table.timingType == "hold_rising")
    return cell.model().sensitisingFor(table.pin).size();
  if (isClockPulse(cell, table))
    return 2;
  if (table.pulse())
    return charact::PulseWidth(cell).sideStates().size();
  return 1;
}

// The index in `results` of the point of the same table at (x, y), which must be there
size_t pointAt(const std::vector<BetweenResult>& results, const BetweenResult& of, double x, double y) {
  for (size_t k = 0; k < results.size(); ++k)
    if (results[k].table == of.table && results[k].point.x == x && results[k].point.y == y)
      return k;
  throw std::logic_error(of.table->name() + ": no point at " + std::to_string(x) + ", " + std::to_string(y));
}

// One corner on the pool: every point's pass tests at the two ends of its acceptance, then a search of
// each point past the bound and of the edges that the grid study's rule reads for a centre past it
std::vector<BetweenResult> runCorner(const charact::CellContext& cell, const std::vector<ConstraintTable>& tables,
                                     int workers) {
  // the clock's pulse at its grid points too, which the characteriser searched capturing each value
  std::vector<BetweenResult> results;
  for (const auto& table : tables) {
    auto points = isClockPulse(cell, table) ? constraintbench::gridAndBetweenPoints(table)
                                            : constraintbench::betweenPoints(table);
    for (const auto& point : points)
      results.push_back({cell.options().corner, &table, point, table.at(point.x, point.y) * table.unit,
                         false, std::nullopt, {}});
  }
  charact::WorkerPool pool(cell, workers);

  std::vector<std::vector<constraintbench::EndRuns>> ends(results.size());
  std::vector<charact::Job> jobs;
  for (size_t r = 0; r < results.size(); ++r) {
    ends[r].resize(sideCount(cell, *results[r].table));
    for (size_t s = 0; s < ends[r].size(); ++s)
      jobs.push_back({"constraint check", [&, r, s](charact::Worker& worker) {
                        const auto& result = results[r];
                        double unit = result.table->unit;
                        auto tests = pointTests(cell, worker, *result.table, result.point.x * unit,
                                                result.point.y * unit);
                        if (tests.size() != ends[r].size())
                          throw std::logic_error(result.table->name() + ": side states changed");
                        const auto& test = tests[s];
                        auto accepted = constraintbench::acceptance(result.tableValue);
                        // the generous end sets the references, and must pass
                        if (!test.passes(test.generous))
                          throw std::runtime_error(test.where + ": the generous end does not pass");
                        ends[r][s].highPasses = accepted.high >= test.generous || test.passes(accepted.high);
                        ends[r][s].lowPasses = accepted.low > test.tight && test.passes(accepted.low);
                      }, nullptr});
  }
  pool.run(jobs);

  std::set<size_t> toSearch;
  for (size_t r = 0; r < results.size(); ++r) {
    auto& result = results[r];
    result.states = ends[r];
    result.within = constraintbench::withinBound(ends[r]);
    if (result.within)
      continue;
    toSearch.insert(r);
    if (result.point.alongX && result.point.alongY) {
      const auto& table = result.table->table;
      auto low1 = std::upper_bound(table.index1.begin(), table.index1.end(), result.point.x) - 1;
      auto low2 = std::upper_bound(table.index2.begin(), table.index2.end(), result.point.y) - 1;
      toSearch.insert(pointAt(results, result, *low1, result.point.y));
      toSearch.insert(pointAt(results, result, *(low1 + 1), result.point.y));
      toSearch.insert(pointAt(results, result, result.point.x, *low2));
      toSearch.insert(pointAt(results, result, result.point.x, *(low2 + 1)));
    }
  }
  std::map<size_t, std::vector<double>> found;
  jobs.clear();
  for (size_t r : toSearch) {
    found[r].resize(ends[r].size());
    for (size_t s = 0; s < ends[r].size(); ++s)
      jobs.push_back({"constraint search", [&, r, s](charact::Worker& worker) {
                        const auto& result = results[r];
                        double unit = result.table->unit;
                        auto tests = pointTests(cell, worker, *result.table, result.point.x * unit,
                                                result.point.y * unit);
                        found[r][s] = charact::searchPoint(tests.at(s), cell.options().searchResolution,
                                                           result.tableValue);
                      }, nullptr});
  }
  pool.run(jobs);
  for (auto& [r, values] : found)
    results[r].searched = values[charact::slowestIndex(values)];
  return results;
}

std::string pointText(const BetweenResult& result) {
  auto text = number(result.point.x, "%.5g");
  if (!result.table->pulse())
    text += " / " + number(result.point.y, "%.5g");
  return text;
}

}  // namespace

int main(int argc, char** argv) {
  std::string cellName, cornerText, libFolder, runFolder, root, pending, tableText, summaryPath;
  int workers = 2;
  options::options_description description("constraint_check");
  description.add_options()
      ("help", "this text")
      ("cell", options::value(&cellName)->required(), "the cell")
      ("corners", options::value(&cornerText)->default_value("tt,ss,ff"), "corners, comma-separated")
      ("lib-folder", options::value(&libFolder)->default_value(std::string(UBTAU_SOURCE_DIR) + "/lib"),
       "holds CORNER/CELL.lib")
      ("tables", options::value(&tableText)->default_value(""),
       "the tables whose names start with one of these, comma-separated (D/hold_rising, CLK/min_pulse_width); "
       "all when empty")
      ("pending", options::value(&pending)->default_value(std::string(UBTAU_SOURCE_DIR) + "/signoff/pending"),
       "the pending list whose misses rows a table past the bound must stand in")
      ("summary", options::value(&summaryPath), "writes the worst point of each table and corner here, in Markdown")
      ("workers", options::value(&workers)->default_value(2), "ngspice sessions")
      ("run-folder", options::value(&runFolder), "ngspice run folders (default build/constraint-check/CELL)")
      ("root", options::value(&root)->default_value(UBTAU_SOURCE_DIR), "project folder with cells/ and decks/");
  try {
    options::variables_map values;
    options::store(options::parse_command_line(argc, argv, description), values);
    if (values.count("help")) {
      std::cout << description;
      return 0;
    }
    options::notify(values);
    if (runFolder.empty())
      runFolder = "build/constraint-check/" + cellName;
    runFolder = std::filesystem::absolute(runFolder).lexically_normal().string();
    auto corners = words(cornerText);
    if (corners.empty())
      throw std::invalid_argument("--corners names no corner");
    auto filters = words(tableText);

    std::vector<std::pair<std::string, bool>> runKeys;
    std::set<std::string> possible;
    std::ostringstream summary;
    summary << "| corner | table | points | past the bound | worst point | table | search | error / bound |\n"
            << "|---|---|---|---|---|---|---|---|\n";
    // every table read stays alive for the results that point at it
    std::vector<std::vector<ConstraintTable>> read;
    std::vector<BetweenResult> all;
    size_t past = 0;
    for (const auto& corner : corners) {
      charact::CharacterizeOptions settings;
      settings.cell = cellName;
      settings.corner = corner;
      settings.projectRoot = root;
      settings.runFolder = runFolder + "/" + corner;
      charact::CellContext cell(settings);
      auto library = liberty::readLibertyFile(libFolder + "/" + corner + "/" + cellName + ".lib");
      std::vector<ConstraintTable> tables;
      for (auto& table : constraintbench::readConstraintTables(library, cellName))
        if (chosen(table, filters))
          tables.push_back(std::move(table));
      if (tables.empty())
        throw std::runtime_error(cellName + " at " + corner + ": no table matches --tables " + tableText);
      read.push_back(std::move(tables));
      auto results = runCorner(cell, read.back(), workers);

      for (const auto& table : read.back()) {
        std::vector<BetweenResult> mine;
        for (const auto& result : results)
          if (result.table == &table)
            mine.push_back(result);
        size_t over = 0;
        for (const auto& result : mine) {
          over += !result.within;
          std::cout << corner << " " << table.name() << " at " << pointText(result) << ": table "
                    << number(result.tableValue / pico, "%.2f") << " ps, "
                    << (result.within ? "within the bound" : "past the bound");
          if (result.searched)
            std::cout << ", search " << number(*result.searched / pico, "%.2f") << " ps, error over bound "
                      << number(result.ratio(), "%.3f");
          std::cout << "\n";
        }
        past += over;
        for (const auto& [key, missed] :
             constraintbench::missKeys(cellName, table, corner, isClockPulse(cell, table), mine)) {
          possible.insert(key);
          runKeys.emplace_back(key, missed);
        }
        summary << "| " << corner << " | " << table.name() << " | " << mine.size() << " | " << over << " | ";
        if (over > 0) {
          const auto& worst = constraintbench::worstResult(mine);
          summary << pointText(worst) << " | " << number(worst.tableValue / pico, "%.1f") << " ps | "
                  << number(*worst.searched / pico, "%.1f") << " ps | " << number(worst.ratio(), "%.2f") << " |\n";
        } else {
          summary << "every point within | | | |\n";
        }
      }
      all.insert(all.end(), results.begin(), results.end());
    }
    std::cout << past << " of " << all.size() << " points past 5% or 2 ps\n";

    // the grid study's rule on each template's axes, over every corner run
    std::map<std::string, std::vector<BetweenResult>> byTemplate;
    for (const auto& result : all)
      byTemplate[result.table->templateName].push_back(result);
    for (const auto& [name, results] : byTemplate) {
      const auto& table = results.front().table->table;
      auto [add1, add2] = constraintbench::indicesToAdd(table.index1, table.index2, results);
      std::cout << name << ": the grid study's rule adds index_1 (";
      for (double value : add1)
        std::cout << " " << value;
      std::cout << " )";
      if (!table.index2.empty()) {
        std::cout << ", index_2 (";
        for (double value : add2)
          std::cout << " " << value;
        std::cout << " )";
      }
      std::cout << "\n";
    }
    if (!summaryPath.empty()) {
      std::ofstream out(summaryPath);
      out << summary.str();
      if (!out)
        throw std::runtime_error(summaryPath + ": cannot write");
    }

    // a table past the bound holds only when the pending list names its key
    auto verdict = stagebench::judgeMisses(runKeys, constraintbench::listedMisses(pending, possible));
    for (const auto& key : verdict.listed)
      std::cout << "listed miss " << key << "\n";
    for (const auto& key : verdict.unlisted)
      std::cout << "past the bound and not in " << pending << ": " << key << "\n";
    for (const auto& key : verdict.stale)
      std::cout << "listed in " << pending << " but within the bound: " << key << "\n";
    return verdict.holds() ? 0 : 1;
  } catch (const std::exception& error) {
    std::cerr << "constraint_check: " << error.what() << "\n";
    return 1;
  }
}
