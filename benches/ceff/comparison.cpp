#include "comparison.h"

#include <algorithm>
#include <cmath>

namespace ubtau::ceffbench {

namespace {

constexpr double relativeLimit = 0.05;
constexpr double absoluteFloor = 2e-12;  // s

}  // namespace

double signedErrorRatio(double ubtau, double ngspice) {
  return (ubtau - ngspice) / std::max(relativeLimit * std::fabs(ngspice), absoluteFloor);
}

double errorRatio(double ubtau, double ngspice) {
  return std::fabs(signedErrorRatio(ubtau, ngspice));
}

std::string otherLoadName(OtherLoad load) {
  return load == OtherLoad::ceff ? "ceff" : "light";
}

std::string driverName(Driver driver) {
  return driver == Driver::stage ? "stage" : "thevenin";
}

const std::vector<Driver>& drivers() {
  static const std::vector<Driver> both{Driver::stage, Driver::thevenin};
  return both;
}

SinkRow compareSink(const JobKey& key, Driver driver, const std::string& sink, double ubtauDelay,
                    double ngspiceDelay, double ubtauSlew, double ngspiceSlew) {
  SinkRow row;
  row.key = key;
  row.driver = driver;
  row.sink = sink;
  row.ubtauDelay = ubtauDelay;
  row.ngspiceDelay = ngspiceDelay;
  row.delayRatio = errorRatio(ubtauDelay, ngspiceDelay);
  row.ubtauSlew = ubtauSlew;
  row.ngspiceSlew = ngspiceSlew;
  row.slewRatio = errorRatio(ubtauSlew, ngspiceSlew);
  return row;
}

PlaybackRow comparePlayback(const JobKey& key, double lumpedDelay, double treeDelay) {
  return {key, lumpedDelay, treeDelay, errorRatio(lumpedDelay, treeDelay)};
}

void WorstPick::add(const SinkRow& row) {
  if (!delay_ || row.delayRatio > delay_->delayRatio)
    delay_ = row;
  if (!slew_ || row.slewRatio > slew_->slewRatio)
    slew_ = row;
}

const WorstPick* WorstByArc::find(Driver driver, const std::string& cell, const std::string& arcClass) const {
  auto found = picks_.find({driver, cell, arcClass});
  return found == picks_.end() ? nullptr : &found->second;
}

Figures figures(const std::vector<SinkRow>& rows, const std::vector<PlaybackRow>& playbacks, OtherLoad load,
                Driver driver) {
  Figures result;
  for (const auto& row : rows)
    if (row.key.otherLoad == load && row.driver == driver) {
      result.delay = std::max(result.delay, row.delayRatio);
      result.slew = std::max(result.slew, row.slewRatio);
      ++result.sinks;
    }
  for (const auto& playback : playbacks)
    if (playback.key.otherLoad == load) {
      result.playback = std::max(result.playback, playback.ratio);
      ++result.playbacks;
    }
  return result;
}

}  // namespace ubtau::ceffbench
