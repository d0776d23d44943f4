// Error ratios of the solver against ngspice, and the worst node of a set
#pragma once

#include <optional>
#include <string>

namespace ubtau::bench {

// Crossing figures of one node, in s
struct NodeTiming {
  double delay = 0;
  double slew2080 = 0;
  double slew1090 = 0;
};

// |solver - reference| over 0.5% of the reference, or over 0.1 ps where
// that is larger; 1 is the limit
double errorRatio(double solver, double reference);

// "name = value" for the sign-off, at full precision so that a ratio just
// past 1 is never printed as 1
std::string figureLine(const std::string& name, double value);

struct PointResult {
  std::string caseName, input, node;
  NodeTiming solver, reference;
  double delayRatio = 0, slew2080Ratio = 0, slew1090Ratio = 0;

  double slewRatio() const;
  bool wideSlewWorse() const { return slew1090Ratio > slew2080Ratio; }
};

PointResult comparePoint(const std::string& caseName, const std::string& input, const std::string& node,
                         const NodeTiming& solver, const NodeTiming& reference);

// The point with the largest delay ratio and the one with the largest slew
// ratio; on a tie the first one added stays
class WorstPick {
 public:
  void add(const PointResult& point);
  const std::optional<PointResult>& delay() const { return delay_; }
  const std::optional<PointResult>& slew() const { return slew_; }

 private:
  std::optional<PointResult> delay_, slew_;
};

}  // namespace ubtau::bench
