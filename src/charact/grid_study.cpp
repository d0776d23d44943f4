#include "charact/grid_study.h"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <ostream>
#include <fstream>
#include <iterator>
#include <set>
#include <sstream>
#include <tuple>
#include <stdexcept>

#include "charact/async_to_output.h"
#include "charact/clock_to_output.h"

namespace ubtau::charact {

namespace {

// FNV-1a, 64 bits: a fixed hash, the same on every machine and build
std::string hashText(const std::string& text) {
  std::uint64_t hash = 14695981039346656037ull;
  for (unsigned char c : text) {
    hash ^= c;
    hash *= 1099511628211ull;
  }
  char hex[17];
  std::snprintf(hex, sizeof hex, "%016llx", static_cast<unsigned long long>(hash));
  return hex;
}

std::string listed(const std::vector<double>& values) {
  std::string text;
  for (double value : values) {
    char item[32];
    std::snprintf(item, sizeof item, "%.6g", value);
    text += (text.empty() ? "" : ", ") + std::string(item);
  }
  return text;
}

}  // namespace

std::string PointCache::header(const std::string& cell, const std::string& corner, const std::vector<double>& slews,
                               const std::vector<double>& loads, const std::string& rules) {
  return "# grid study points of " + cell + " at " + corner + "\n# index_1 " + listed(slews) + "\n# index_2 " +
         listed(loads) + "\n# decks, options, windows and steps " + hashText(rules) + "\n";
}

PointCache::PointCache(std::string path, std::string header) : path_(std::move(path)), header_(std::move(header)) {
  std::ifstream file(path_);
  if (!file) {
    std::ofstream created(path_);
    created << header_;
    if (!created)
      throw std::runtime_error(path_ + ": cannot write the point cache");
    return;
  }
  // a line cut short by a study that was stopped mid-write has no newline
  std::string text((std::istreambuf_iterator<char>(file)), std::istreambuf_iterator<char>());
  if (!text.empty() && text.back() != '\n')
    throw std::runtime_error(path_ + ": the last line is cut short; remove it or the file");
  std::istringstream lines(text);
  std::string line, found;
  while (std::getline(lines, line)) {
    if (line.rfind("#", 0) == 0) {
      found += line + "\n";
      continue;
    }
    if (found != header_)
      break;
    std::istringstream fields(line);
    std::string slew, load, table, value;
    if (!std::getline(fields, slew, ',') || !std::getline(fields, load, ',') || !std::getline(fields, table, ',') ||
        !std::getline(fields, value))
      throw std::runtime_error(path_ + ": garbled line '" + line + "'");
    try {
      size_t used = 0;
      double number = std::stod(value, &used);
      if (used != value.size())
        throw std::invalid_argument(value);
      points_[{std::stod(slew), std::stod(load)}][table] = number;
    } catch (const std::logic_error&) {
      throw std::runtime_error(path_ + ": garbled line '" + line + "'");
    }
  }
  if (found != header_)
    throw std::runtime_error(path_ + ": the points were measured for another study; remove the file or choose "
                             "another run folder.\nits header:\n" + (found.empty() ? std::string("(none)\n") : found) +
                             "this study's header:\n" + header_);
  readPoints_ = points_.size();
}

void PointCache::add(const MeasuredPoints& points) {
  std::ofstream file(path_, std::ios::app);
  file.precision(12);
  for (const auto& [point, values] : points) {
    points_[point].insert(values.begin(), values.end());
    for (const auto& [table, value] : values)
      file << point.first << "," << point.second << "," << table << "," << value << "\n";
  }
  if (!file)
    throw std::runtime_error(path_ + ": cannot append to the point cache");
}

double MidpointError::error() const {
  return std::fabs(measured - interpolated) / std::fabs(measured);
}

bool MidpointError::exceeds(double limit) const {
  return std::fabs(measured - interpolated) > std::max(limit * std::fabs(measured), floor);
}

GridStudy::GridStudy(const CharacterizeOptions& settings, int workers, double limit, int rounds,
                     std::ostream& progress)
    : limit_(limit), rounds_(rounds), progress_(progress) {
  if (workers < 1)
    throw std::invalid_argument("grid study needs one worker at least");
  auto options = settings;
  options.workers = workers;
  cell_ = std::make_unique<CellContext>(options);
  workers_ = std::make_unique<WorkerPool>(*cell_, workers);
  const auto* group = cell_->templateLibrary().child("lu_table_template", "delay_template");
  if (!group)
    throw std::runtime_error("the template has no delay_template");
  auto read = [&](const std::string& index) {
    std::vector<double> values;
    const auto* attribute = group->attribute(index);
    if (!attribute || attribute->values.size() != 1)
      throw liberty::LibertyError(group->file, group->line, "delay_template has no " + index);
    std::string list = attribute->values.front();
    size_t start = 0;
    while (start < list.size()) {
      size_t comma = list.find(',', start);
      values.push_back(std::stod(list.substr(start, comma - start)));
      if (comma == std::string::npos)
        break;
      start = comma + 1;
    }
    return values;
  };
  slews_ = read("index_1");
  loads_ = read("index_2");

  // points of an earlier run of the same study in the same folder
  cache_ = std::make_unique<PointCache>(
      settings.runFolder + "/points.csv",
      PointCache::header(cell_->model().cellName(), settings.corner, slews_, loads_, cell_->pointRules()));
  if (cache_->readPoints() > 0)
    progress_ << "grid study: " << cache_->readPoints() << " points read from " << settings.runFolder
              << "/points.csv\n";
}

std::vector<double> GridStudy::midpoints(const std::vector<double>& axis) {
  std::vector<double> result;
  for (size_t i = 0; i + 1 < axis.size(); ++i) {
    char text[32];
    std::snprintf(text, sizeof text, "%.4g", 0.5 * (axis[i] + axis[i + 1]));
    result.push_back(std::stod(text));
  }
  return result;
}

std::vector<MidpointError> GridStudy::check(const std::vector<double>& slews, const std::vector<double>& loads,
                                            const Measured& measured) {
  auto at = [&](double slew, double load) -> const std::map<std::string, double>& {
    auto found = measured.find({slew, load});
    if (found == measured.end())
      throw std::runtime_error("grid study: no measurement at slew " + std::to_string(slew) + ", load " +
                               std::to_string(load));
    return found->second;
  };
  auto slewMids = midpoints(slews), loadMids = midpoints(loads);

  std::vector<MidpointError> errors;
  auto add = [&](size_t i, size_t j, bool alongSlew, bool alongLoad) {
    double slew = alongSlew ? slewMids[i] : slews[i];
    double load = alongLoad ? loadMids[j] : loads[j];
    // weights of the neighbours at the (rounded) midpoint
    double ws = alongSlew ? (slew - slews[i]) / (slews[i + 1] - slews[i]) : 0;
    double wl = alongLoad ? (load - loads[j]) / (loads[j + 1] - loads[j]) : 0;
    size_t i1 = alongSlew ? i + 1 : i, j1 = alongLoad ? j + 1 : j;
    const auto& values = at(slew, load);
    for (const auto& [table, value] : values) {
      double v00 = at(slews[i], loads[j]).at(table), v10 = at(slews[i1], loads[j]).at(table);
      double v01 = at(slews[i], loads[j1]).at(table), v11 = at(slews[i1], loads[j1]).at(table);
      MidpointError error;
      error.table = table;
      error.slew = slew;
      error.load = load;
      error.slewMidpoint = alongSlew;
      error.loadMidpoint = alongLoad;
      error.measured = value;
      error.interpolated = (1 - ws) * (1 - wl) * v00 + ws * (1 - wl) * v10 + (1 - ws) * wl * v01 + ws * wl * v11;
      errors.push_back(error);
    }
  };
  for (size_t i = 0; i < slews.size(); ++i)
    for (size_t j = 0; j < loads.size(); ++j) {
      if (i + 1 < slews.size())
        add(i, j, true, false);
      if (j + 1 < loads.size())
        add(i, j, false, true);
      if (i + 1 < slews.size() && j + 1 < loads.size())
        add(i, j, true, true);
    }
  std::stable_sort(errors.begin(), errors.end(),
                   [](const MidpointError& a, const MidpointError& b) { return a.error() > b.error(); });
  return errors;
}

GridStudy::~GridStudy() = default;

void GridStudy::measure(const std::vector<std::pair<double, double>>& points) {
  std::vector<std::pair<double, double>> missing;
  for (const auto& point : points)
    if (!cache_->points().count(point))
      missing.push_back(point);
  if (missing.empty())
    return;
  progress_ << "grid study: " << missing.size() << " points on " << workers_->size() << " workers\n";

  // one job a point and arc; a failure anywhere fails the study
  ClockToOutput clock(*cell_);
  AsyncToOutput async(*cell_);
  const auto& model = cell_->model();
  const auto& units = cell_->header().units;
  const auto& pins = model.asyncPins();
  std::vector<std::map<std::string, double>> clockValues(missing.size());
  std::vector<std::vector<std::map<std::string, double>>> asyncValues(
      pins.size(), std::vector<std::map<std::string, double>>(missing.size()));
  std::vector<Job> jobs;
  for (size_t i = 0; i < missing.size(); ++i)
    jobs.push_back({"clock to output", [&, i](Worker& worker) {
                      auto [slew, load] = missing[i];
                      clock.load(worker);
                      clockValues[i] = clock.kept(worker, slew * units.time, load * units.capacitance).values;
                    }, nullptr});
  for (size_t p = 0; p < pins.size(); ++p)
    for (size_t i = 0; i < missing.size(); ++i)
      jobs.push_back({"asynchronous to output", [&, p, i](Worker& worker) {
                        auto [slew, load] = missing[i];
                        async.load(worker, pins[p]);
                        asyncValues[p][i] =
                            async.kept(worker, pins[p], slew * units.time, load * units.capacitance).values;
                      }, nullptr});
  workers_->run(jobs);

  Measured results;
  for (size_t i = 0; i < missing.size(); ++i)
    for (const auto& [table, value] : clockValues[i])
      results[missing[i]][model.clock() + "/" + table] = value;
  for (size_t p = 0; p < pins.size(); ++p)
    for (size_t i = 0; i < missing.size(); ++i)
      for (const auto& [table, value] : asyncValues[p][i])
        if (table.rfind("cell_", 0) == 0 || table.find("_transition") != std::string::npos)
          results[missing[i]][pins[p].name + "/" + table] = value;
  cache_->add(results);
}

// A midpoint along one axis asks for a point on that axis. A failing centre
// asks for the axis whose midpoints on the same cell's edges are further
// off, so a table that bends only with load does not grow the slew axis.
std::pair<std::set<double>, std::set<double>> GridStudy::refinement(const std::vector<double>& slews,
                                                                    const std::vector<double>& loads,
                                                                    const std::vector<MidpointError>& errors,
                                                                    double limit) {
  std::map<std::tuple<std::string, double, double>, double> offBy;
  for (const auto& error : errors)
    offBy[{error.table, error.slew, error.load}] = std::fabs(error.measured - error.interpolated);
  auto edge = [&](const std::string& table, double slew, double load) {
    auto found = offBy.find({table, slew, load});
    if (found == offBy.end())
      throw std::runtime_error("grid study: no midpoint of " + table + " at slew " + std::to_string(slew) +
                               ", load " + std::to_string(load));
    return found->second;
  };
  auto neighbours = [](const std::vector<double>& axis, double value) {
    auto upper = std::upper_bound(axis.begin(), axis.end(), value);
    if (upper == axis.begin() || upper == axis.end())
      throw std::runtime_error("grid study: midpoint " + std::to_string(value) + " outside its axis");
    return std::pair<double, double>{*(upper - 1), *upper};
  };

  std::set<double> addSlews, addLoads;
  for (const auto& error : errors) {
    if (!error.exceeds(limit))
      continue;
    if (error.slewMidpoint && !error.loadMidpoint) {
      addSlews.insert(error.slew);
    } else if (error.loadMidpoint && !error.slewMidpoint) {
      addLoads.insert(error.load);
    } else {
      auto [slewLow, slewHigh] = neighbours(slews, error.slew);
      auto [loadLow, loadHigh] = neighbours(loads, error.load);
      double alongLoad = std::max(edge(error.table, slewLow, error.load), edge(error.table, slewHigh, error.load));
      double alongSlew = std::max(edge(error.table, error.slew, loadLow), edge(error.table, error.slew, loadHigh));
      if (alongLoad >= alongSlew)
        addLoads.insert(error.load);
      if (alongSlew >= alongLoad)
        addSlews.insert(error.slew);
    }
  }
  return {addSlews, addLoads};
}

void GridStudy::run() {
  for (int round = 0; round < rounds_; ++round) {
    std::vector<std::pair<double, double>> points;
    auto slewAxis = slews_, loadAxis = loads_;
    auto slewMids = midpoints(slews_), loadMids = midpoints(loads_);
    slewAxis.insert(slewAxis.end(), slewMids.begin(), slewMids.end());
    loadAxis.insert(loadAxis.end(), loadMids.begin(), loadMids.end());
    for (double slew : slewAxis)
      for (double load : loadAxis)
        points.push_back({slew, load});
    progress_ << "grid study round " << round + 1 << ": " << slews_.size() << " x " << loads_.size() << " grid\n";
    measure(points);

    // power is measured alongside but only delay and slew are studied
    Measured timing;
    for (const auto& [point, values] : cache_->points())
      for (const auto& [table, value] : values)
        if (table.find("_power") == std::string::npos)
          timing[point][table] = value;
    auto errors = check(slews_, loads_, timing);

    Round record;
    record.slews = slews_;
    record.loads = loads_;
    record.midpoints = errors.size();
    record.worst = errors.front();
    for (const auto& error : errors)
      if (error.exceeds(limit_))
        record.failing.push_back(error);
    auto [addSlews, addLoads] = refinement(slews_, loads_, errors, limit_);
    history_.push_back(record);
    progress_ << "grid study round " << round + 1 << ": worst " << record.worst.error() * 100 << "% on "
              << record.worst.table << ", " << record.failing.size() << " midpoints over the limit\n";
    for (size_t i = 0; i < record.failing.size(); ++i) {
      const auto& error = record.failing[i];
      progress_ << "  " << error.table << " slew " << error.slew << " load " << error.load << ": measured "
                << error.measured * 1e12 << " ps, interpolated " << error.interpolated * 1e12 << " ps, "
                << error.error() * 100 << "%\n";
    }
    if (record.failing.empty()) {
      converged_ = true;
      return;
    }
    slews_.insert(slews_.end(), addSlews.begin(), addSlews.end());
    loads_.insert(loads_.end(), addLoads.begin(), addLoads.end());
    std::sort(slews_.begin(), slews_.end());
    std::sort(loads_.begin(), loads_.end());
  }
}

void GridStudy::report(std::ostream& out, const std::string& command) const {
  auto list = [](const std::vector<double>& values) {
    std::string text;
    for (double value : values) {
      char item[32];
      std::snprintf(item, sizeof item, "%.6g", value);
      text += (text.empty() ? "" : ", ") + std::string(item);
    }
    return text;
  };
  out << "# Grid study of " << cell_->model().cellName() << "\n\n";
  out << "Generated by `" << command << "`; do not edit.\n\n";
  out << "Every delay and slew table of the cell was measured at the midpoint of every interval, along each axis and "
         "at the centre of each cell of the grid, and compared with linear interpolation of the measured grid "
         "points. The limit is " << limit_ * 100 << "% of the measured value.\n\n";
  if (cache_->readPoints() > 0)
    out << "Of the points, " << cache_->readPoints() << " were read from `points.csv` in the run folder, where an earlier run "
        << "of the study had measured them with the same template, decks and ngspice options.\n\n";
  out << "| round | slews | loads | midpoints | worst error | worst table, slew, load | over the limit |\n";
  out << "|---|---|---|---|---|---|---|\n";
  for (size_t k = 0; k < history_.size(); ++k) {
    const auto& round = history_[k];
    char worst[32];
    std::snprintf(worst, sizeof worst, "%.2f%%", round.worst.error() * 100);
    out << "| " << k + 1 << " | " << round.slews.size() << " | " << round.loads.size() << " | " << round.midpoints
        << " | " << worst << " | " << round.worst.table << ", " << round.worst.slew << ", " << round.worst.load
        << " | " << round.failing.size() << " |\n";
  }
  for (size_t k = 0; k < history_.size(); ++k) {
    const auto& round = history_[k];
    if (round.failing.empty())
      continue;
    out << "\nRound " << k + 1 << ", the worst midpoints over the limit (slew and load in library units, values in ps):\n\n";
    out << "| table | slew | load | measured | interpolated | error |\n|---|---|---|---|---|---|\n";
    for (size_t i = 0; i < round.failing.size() && i < 8; ++i) {
      const auto& error = round.failing[i];
      char line[256];
      std::snprintf(line, sizeof line, "| %s | %g | %g | %.2f | %.2f | %.2f%% |\n", error.table.c_str(), error.slew,
                    error.load, error.measured * 1e12, error.interpolated * 1e12, error.error() * 100);
      out << line;
    }
  }
  // without convergence the last measured grid stands, with its misses above
  const auto& slews = converged_ ? slews_ : history_.back().slews;
  const auto& loads = converged_ ? loads_ : history_.back().loads;
  if (converged_)
    out << "\nThe study converged. The indices fixed in the template are:\n\n";
  else
    out << "\nThe study did not converge within its rounds. The indices of its last measured round, whose "
           "midpoints over the limit are listed above, are:\n\n";
  out << "```\nindex_1 (\"" << list(slews) << "\");\nindex_2 (\"" << list(loads) << "\");\n```\n";
}

}  // namespace ubtau::charact
