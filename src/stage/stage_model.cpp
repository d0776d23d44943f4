// Lookups in the output stage's tables and the internal node's waveform
#include "stage/stage_model.h"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace ubtau::stage {

namespace {

std::string show(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.12g", value + 0.0);
  return text;
}

// The interval of an ascending axis (two knots or more) that holds value, and
// the share of the way across it. At a knot the interval above is taken, at
// the last knot the last interval.
struct Interval {
  size_t low = 0;
  double share = 0;
};

Interval interval(const std::vector<double>& axis, double value) {
  size_t above = std::upper_bound(axis.begin(), axis.end(), value) - axis.begin();
  size_t low = std::min(above == 0 ? 0 : above - 1, axis.size() - 2);
  return {low, (value - axis[low]) / (axis[low + 1] - axis[low])};
}

bool rising(const std::vector<double>& axis) {
  for (size_t k = 1; k < axis.size(); ++k)
    if (!(axis[k] > axis[k - 1]))
      return false;
  return true;
}

bool inside(const std::vector<double>& axis, double value, double tolerance) {
  return value >= axis.front() - tolerance && value <= axis.back() + tolerance;
}

double blend(double low, double high, double share) { return low + (high - low) * share; }

// Voltage tables

void checkShape(const VoltageTable& table) {
  size_t gates = table.gateVoltages.size(), pins = table.pinVoltages.size(), values = table.values.size();
  if (table.constant()) {
    if (pins != 0 || values != 1)
      throw StageError(table.what + ": a table without gate voltages is a constant and needs no pin voltages and "
                                    "one value, not " +
                       std::to_string(pins) + " and " + std::to_string(values));
    return;
  }
  if (gates < 2 || pins < 2)
    throw StageError(table.what + ": a table needs two knots or more on each axis, not " + std::to_string(gates) +
                     " x " + std::to_string(pins));
  if (values != gates * pins)
    throw StageError(table.what + ": " + std::to_string(gates) + " gate and " + std::to_string(pins) +
                     " pin voltages need " + std::to_string(gates * pins) + " values, not " + std::to_string(values));
  if (!rising(table.gateVoltages) || !rising(table.pinVoltages))
    throw StageError(table.what + ": the gate and pin voltages must rise");
}

Interval locateVoltage(const VoltageTable& table, const std::vector<double>& axis, const char* name, double value) {
  if (!inside(axis, value, 1e-12))
    throw StageError(table.what + ": " + name + " voltage " + show(value) + " V is outside the table's " +
                     show(axis.front()) + " .. " + show(axis.back()) + " V");
  return interval(axis, value);
}

}  // namespace

double VoltageTable::at(double gate, double pin) const {
  checkShape(*this);
  if (constant())
    return values[0];

  Interval row = locateVoltage(*this, gateVoltages, "gate", gate);
  Interval column = locateVoltage(*this, pinVoltages, "pin", pin);
  size_t width = pinVoltages.size();
  auto value = [&](size_t i, size_t j) { return values[i * width + j]; };
  double low = blend(value(row.low, column.low), value(row.low, column.low + 1), column.share);
  double high = blend(value(row.low + 1, column.low), value(row.low + 1, column.low + 1), column.share);
  return blend(low, high, row.share);
}

double VoltageTable::pinSlope(double gate, double pin) const {
  checkShape(*this);
  if (constant())
    return 0;

  Interval row = locateVoltage(*this, gateVoltages, "gate", gate);
  Interval column = locateVoltage(*this, pinVoltages, "pin", pin);
  size_t width = pinVoltages.size();
  auto value = [&](size_t i, size_t j) { return values[i * width + j]; };
  double step = pinVoltages[column.low + 1] - pinVoltages[column.low];
  double low = (value(row.low, column.low + 1) - value(row.low, column.low)) / step;
  double high = (value(row.low + 1, column.low + 1) - value(row.low + 1, column.low)) / step;
  return blend(low, high, row.share);
}

const std::vector<double>& waveformLevels() {
  static const std::vector<double> levels = {0.05, 0.10, 0.15, 0.20, 0.25, 0.30, 0.35,   0.40,   0.45,
                                             0.50, 0.55, 0.60, 0.65, 0.70, 0.75, 0.80,   0.85,   0.90,
                                             0.95, 0.97, 0.98, 0.99, 0.995, 0.998, 0.999, 0.9995, 0.9999};
  return levels;
}

// Arc waveforms

namespace {

std::string arcName(const ArcWaveforms& arc) {
  return arc.relatedPin + "-" + arc.pin + " " + arc.edge + " in " + (arc.sideState.empty() ? "no state" : arc.sideState);
}

void checkGrid(const ArcWaveforms& arc) {
  size_t slews = arc.slews.size(), loads = arc.loads.size();
  if (arc.points.size() != slews * loads)
    throw StageError(arcName(arc) + ": " + std::to_string(arc.points.size()) + " points for a " +
                     std::to_string(slews) + " x " + std::to_string(loads) + " grid");
}

// Slews and loads have been through a unit conversion, so a part per billion
// of the axis's span past an end is taken as the end itself.
Interval locateOnGrid(const ArcWaveforms& arc, const std::vector<double>& axis, const char* name, double value,
                      const char* unit) {
  if (axis.size() < 2)
    throw StageError(arcName(arc) + ": the " + name + " axis needs two knots or more, not " +
                     std::to_string(axis.size()));
  if (!rising(axis))
    throw StageError(arcName(arc) + ": the " + name + " axis must rise");
  if (!inside(axis, value, 1e-9 * (axis.back() - axis.front())))
    throw StageError(arcName(arc) + ": " + name + " " + show(value) + " " + unit + " is outside the grid's " +
                     show(axis.front()) + " .. " + show(axis.back()) + " " + unit);
  return interval(axis, value);
}

}  // namespace

const WaveformPoint& ArcWaveforms::point(size_t slewIndex, size_t loadIndex) const {
  checkGrid(*this);
  if (slewIndex >= slews.size() || loadIndex >= loads.size())
    throw StageError(arcName(*this) + ": no point (" + std::to_string(slewIndex) + ", " + std::to_string(loadIndex) +
                     ") in a " + std::to_string(slews.size()) + " x " + std::to_string(loads.size()) + " grid");
  return points[slewIndex * loads.size() + loadIndex];
}

GateWaveform ArcWaveforms::at(double slew, double load) const {
  if (edge != "rise" && edge != "fall")
    throw StageError(arcName(*this) + ": the output's edge must be rise or fall");
  checkGrid(*this);
  if (sideState.empty())
    throw StageError(arcName(*this) + ": the grid names no side state");
  for (size_t k = 0; k < points.size(); ++k)
    if (points[k].sideState != sideState)
      throw StageError(arcName(*this) + ": point (" + std::to_string(k / loads.size()) + ", " +
                       std::to_string(k % loads.size()) + ") is of side state " + points[k].sideState);
  Interval row = locateOnGrid(*this, slews, "slew", slew, "s");
  Interval column = locateOnGrid(*this, loads, "load", load, "F");

  const WaveformPoint* corners[] = {&point(row.low, column.low), &point(row.low, column.low + 1),
                                    &point(row.low + 1, column.low), &point(row.low + 1, column.low + 1)};
  size_t count = waveformLevels().size();
  for (const WaveformPoint* corner : corners)
    if (corner->times.size() != count)
      throw StageError(arcName(*this) + ": a point has " + std::to_string(corner->times.size()) +
                       " crossing times, not " + std::to_string(count));

  auto interpolate = [&](auto value) {
    double low = blend(value(*corners[0]), value(*corners[1]), column.share);
    double high = blend(value(*corners[2]), value(*corners[3]), column.share);
    return blend(low, high, row.share);
  };
  std::vector<double> times(count);
  for (size_t k = 0; k < count; ++k)
    times[k] = interpolate([k](const WaveformPoint& point) { return point.times[k]; });
  double start = interpolate([](const WaveformPoint& point) { return point.start; });
  double end = interpolate([](const WaveformPoint& point) { return point.end; });

  // The stage inverts: a falling output follows a rising gate
  if ((end > start) != (edge == "fall"))
    throw StageError(arcName(*this) + ": the gate swings from " + show(start) + " V to " + show(end) +
                     " V, the same way as the output");
  return GateWaveform(std::move(times), start, end);
}

// Gate waveform

namespace {

// Slopes of the natural cubic spline through the knots (a tridiagonal solve
// for the second derivatives), then limited so that no interval turns back
std::vector<double> monotoneSplineSlopes(const std::vector<double>& x, const std::vector<double>& y) {
  size_t n = x.size();
  std::vector<double> h(n - 1), secant(n - 1);
  for (size_t k = 0; k + 1 < n; ++k) {
    h[k] = x[k + 1] - x[k];
    secant[k] = (y[k + 1] - y[k]) / h[k];
  }

  // second derivatives, zero at both ends
  std::vector<double> diagonal(n, 1.0), upper(n, 0.0), right(n, 0.0), curvature(n, 0.0);
  for (size_t k = 1; k + 1 < n; ++k) {
    double lower = h[k - 1];
    diagonal[k] = 2 * (h[k - 1] + h[k]);
    upper[k] = h[k];
    right[k] = 6 * (secant[k] - secant[k - 1]);
    double factor = lower / diagonal[k - 1];
    diagonal[k] -= factor * upper[k - 1];
    right[k] -= factor * right[k - 1];
  }
  for (size_t k = n - 1; k-- > 1;)
    curvature[k] = (right[k] - upper[k] * curvature[k + 1]) / diagonal[k];

  std::vector<double> slopes(n);
  for (size_t k = 0; k + 1 < n; ++k)
    slopes[k] = secant[k] - h[k] * (2 * curvature[k] + curvature[k + 1]) / 6;
  slopes[n - 1] = secant[n - 2] + h[n - 2] * (curvature[n - 2] + 2 * curvature[n - 1]) / 6;

  // Fritsch and Carlson: the slope keeps the secant's sign, and on each
  // interval (alpha, beta) stays inside the circle of radius 3
  for (size_t k = 0; k < n; ++k) {
    bool wrongWay = (k + 1 < n && slopes[k] * secant[k] < 0) || (k > 0 && slopes[k] * secant[k - 1] < 0);
    if (wrongWay)
      slopes[k] = 0;
  }
  for (size_t k = 0; k + 1 < n; ++k) {
    double alpha = slopes[k] / secant[k], beta = slopes[k + 1] / secant[k];
    double radius = std::hypot(alpha, beta);
    if (radius > 3) {
      slopes[k] = 3 / radius * alpha * secant[k];
      slopes[k + 1] = 3 / radius * beta * secant[k];
    }
  }
  return slopes;
}

}  // namespace

GateWaveform::GateWaveform(std::vector<double> times, double start, double end) : rises_(end > start) {
  const std::vector<double>& levels = waveformLevels();
  if (times.size() != levels.size())
    throw StageError("a gate waveform needs " + std::to_string(levels.size()) + " crossing times, not " +
                     std::to_string(times.size()));
  for (size_t k = 0; k < times.size(); ++k) {
    if (!std::isfinite(times[k]))
      throw StageError("the gate's crossing of " + show(100 * levels[k]) + " % has no finite time");
    if (k > 0 && !(times[k] > times[k - 1]))
      throw StageError("the gate crosses " + show(100 * levels[k]) + " % at " + show(times[k]) +
                       " s, not after its crossing of " + show(100 * levels[k - 1]) + " % at " +
                       show(times[k - 1]) + " s");
  }
  if (!std::isfinite(start) || !std::isfinite(end) || start == end)
    throw StageError("a gate waveform needs a swing, not " + show(start) + " V to " + show(end) + " V");

  auto voltage = [&](double share) { return start + share * (end - start); };
  times_.push_back(times[0] - levels[0] * (times[1] - times[0]) / (levels[1] - levels[0]));
  voltages_.push_back(voltage(0));
  for (size_t k = 0; k < times.size(); ++k) {
    times_.push_back(times[k]);
    voltages_.push_back(voltage(levels[k]));
  }
  slopes_ = monotoneSplineSlopes(times_, voltages_);
}

double GateWaveform::voltage(double time) const {
  if (std::isnan(time))
    throw StageError("the gate waveform has no voltage at a time that is not a number");
  if (time < times_.front())
    return voltages_.front();
  if (time >= times_.back())
    return voltages_.back();
  size_t k = std::upper_bound(times_.begin(), times_.end(), time) - times_.begin() - 1;
  double h = times_[k + 1] - times_[k], s = (time - times_[k]) / h;
  double s2 = s * s, s3 = s2 * s;
  return (2 * s3 - 3 * s2 + 1) * voltages_[k] + (s3 - 2 * s2 + s) * h * slopes_[k] +
         (3 * s2 - 2 * s3) * voltages_[k + 1] + (s3 - s2) * h * slopes_[k + 1];
}

double GateWaveform::slope(double time) const {
  if (std::isnan(time))
    throw StageError("the gate waveform has no slope at a time that is not a number");
  if (time < times_.front() || time >= times_.back())
    return 0;
  size_t k = std::upper_bound(times_.begin(), times_.end(), time) - times_.begin() - 1;
  double h = times_[k + 1] - times_[k], s = (time - times_[k]) / h;
  double s2 = s * s;
  return (6 * s2 - 6 * s) * voltages_[k] / h + (3 * s2 - 4 * s + 1) * slopes_[k] +
         (6 * s - 6 * s2) * voltages_[k + 1] / h + (3 * s2 - 2 * s) * slopes_[k + 1];
}

std::vector<std::pair<double, double>> GateWaveform::corners() const {
  std::vector<std::pair<double, double>> points;
  for (size_t k = 0; k < times_.size(); ++k)
    points.emplace_back(times_[k], voltages_[k]);
  return points;
}

std::vector<std::pair<double, double>> GateWaveform::samples(int perSegment) const {
  if (perSegment < 1)
    throw StageError("a gate waveform is sampled at one point a segment or more");
  std::vector<std::pair<double, double>> points;
  for (size_t k = 0; k + 1 < times_.size(); ++k)
    for (int m = 0; m < perSegment; ++m) {
      double time = times_[k] + (times_[k + 1] - times_[k]) * m / perSegment;
      points.emplace_back(time, m == 0 ? voltages_[k] : voltage(time));
    }
  points.emplace_back(times_.back(), voltages_.back());
  return points;
}

// Stage file

const StageModel& StageFile::output(const std::string& pin) const {
  for (const StageModel& model : outputs)
    if (model.stage.pin == pin)
      return model;
  throw StageError(cell + " at " + corner + " has no output stage for pin " + pin);
}

std::vector<const ArcWaveforms*> StageFile::heldStates(const std::string& relatedPin, const std::string& pin,
                                                      const std::string& edge) const {
  std::vector<const ArcWaveforms*> held;
  for (const ArcWaveforms& waveforms : arcs)
    if (waveforms.relatedPin == relatedPin && waveforms.pin == pin && waveforms.edge == edge)
      held.push_back(&waveforms);
  if (held.empty())
    throw StageError(cell + " at " + corner + " has no gate waveforms for " + relatedPin + "-" + pin + " " + edge);
  return held;
}

const ArcWaveforms& StageFile::arc(const std::string& relatedPin, const std::string& pin, const std::string& edge,
                                   const std::string& sideState) const {
  std::string names;
  for (const ArcWaveforms* waveforms : heldStates(relatedPin, pin, edge)) {
    if (waveforms->sideState == sideState)
      return *waveforms;
    names += (names.empty() ? "" : ", ") + waveforms->sideState;
  }
  throw StageError(cell + " at " + corner + ": " + relatedPin + "-" + pin + " " + edge + " does not hold side state " +
                   sideState + " (it holds " + names + ")");
}

}  // namespace ubtau::stage
