#include "charact/worker.h"

#include <algorithm>
#include <cctype>
#include <condition_variable>
#include <exception>
#include <fstream>
#include <mutex>
#include <stdexcept>
#include <thread>

namespace ubtau::charact {

Worker::Worker(const CellContext& cell, const std::string& runFolder) : cell_(cell) {
  const auto& kit = cell.kit();
  session_ = std::make_unique<spice::NgspiceSession>(runFolder, kit.spiceInit, kit.name, cell.options().ngspice);
}

std::string Worker::send(const std::vector<std::string>& commands, const std::string& place) {
  try {
    return session_->run(commands);
  } catch (const spice::SimulationError& error) {
    throw spice::SimulationError(place + ": " + error.what());
  }
}

void Worker::load(const std::string& deck, const spice::DeckTemplate::Values& values,
                  const spice::DeckTemplate::Repeats& repeats) {
  spice::DeckTemplate deckTemplate(cell_.options().projectRoot + "/decks/" + deck + ".sp");
  auto text = deckTemplate.expand(values, repeats);
  auto path = runFolder() + "/" + deck + ".sp";
  if (path == deckPath_ && text == deckText_)
    return;

  unload();
  std::ofstream file(path);
  file << text;
  file.close();
  if (!file)
    throw std::runtime_error(path + ": cannot write deck");
  spice::checkSimulatorOutput(send({"source " + deck + ".sp"}, path), path);
  deckPath_ = path;
  deckText_ = text;
}

void Worker::unload() {
  if (deckPath_.empty())
    return;
  send({"remcirc"}, deckPath_);
  deckPath_.clear();
  deckText_.clear();
}

spice::Measurements Worker::simulate(const std::map<std::string, double>& parameters,
                                     const std::vector<std::string>& required,
                                     const std::vector<std::string>& optional, const std::string& where,
                                     const FollowUp& followUp) {
  std::vector<std::string> commands;
  // ngspice keeps parameter names in lower case
  for (const auto& [name, value] : parameters) {
    std::string key = name;
    std::transform(key.begin(), key.end(), key.begin(), [](unsigned char c) { return std::tolower(c); });
    commands.push_back("alterparam " + key + "=" + cell_.number(value));
  }
  commands.push_back("reset");
  commands.push_back("run");
  auto place = deckPath_ + " at " + where;
  auto output = send(commands, place);
  spice::checkSimulatorOutput(output, place);
  auto result = spice::Measurements::parse(output, required, place, optional);
  if (followUp) {
    auto [commands, names] = followUp(result);
    auto more = send(commands, place);
    spice::checkSimulatorOutput(more, place);
    result.merge(spice::Measurements::parse(more, names, place));
  }
  if (!dump_.empty())
    spice::checkSimulatorOutput(
        send({"set wr_singlescale", "set numdgt=12", "wrdata raw_waveform.txt " + dump_, "unset wr_singlescale"},
             place),
        place);
  send({"destroy all"}, place);
  return result;
}

WorkerPool::WorkerPool(const CellContext& cell, int workers) {
  if (workers < 1)
    throw std::invalid_argument("a characterisation needs one worker at least");
  for (int k = 0; k < workers; ++k)
    workers_.push_back(std::make_unique<Worker>(cell, cell.options().runFolder + "/w" + std::to_string(k)));
}

int WorkerPool::transients() const {
  int count = 0;
  for (const auto& worker : workers_)
    count += worker->transients();
  return count;
}

double WorkerPool::cpuSeconds() const {
  double seconds = 0;
  for (const auto& worker : workers_)
    seconds += worker->cpuSeconds();
  return seconds;
}

void WorkerPool::run(const std::vector<Job>& jobs) {
  for (size_t index = 0; index < jobs.size(); ++index)
    for (size_t before : jobs[index].after)
      if (before >= index)
        throw std::logic_error("job " + std::to_string(index) + " of " + jobs[index].kind + " waits for job " +
                               std::to_string(before) + ", which is not before it");

  std::vector<size_t> costIndex;
  for (const auto& job : jobs) {
    auto found = std::find_if(costs_.begin(), costs_.end(), [&](const CheckCost& cost) { return cost.kind == job.kind; });
    if (found == costs_.end()) {
      costs_.push_back({job.kind, 0, 0});
      found = costs_.end() - 1;
    }
    costIndex.push_back(found - costs_.begin());
  }

  std::mutex lock;
  std::condition_variable changed;
  size_t open = 0, reported = 0;
  bool failed = false;
  std::vector<bool> taken(jobs.size(), false), finished(jobs.size(), false);
  std::vector<std::exception_ptr> failures(jobs.size());

  // the first job not taken whose earlier jobs have finished, or jobs.size()
  auto ready = [&] {
    for (size_t index = open; index < jobs.size(); ++index) {
      if (taken[index])
        continue;
      const auto& after = jobs[index].after;
      if (std::all_of(after.begin(), after.end(), [&](size_t before) { return finished[before]; }))
        return index;
    }
    return jobs.size();
  };

  auto work = [&](Worker& worker) {
    while (true) {
      size_t index;
      {
        std::unique_lock<std::mutex> guard(lock);
        while (true) {
          while (open < jobs.size() && taken[open])
            ++open;
          if (failed || open == jobs.size())
            return;
          index = ready();
          if (index < jobs.size())
            break;
          changed.wait(guard);
        }
        taken[index] = true;
      }
      try {
        int transients = worker.transients();
        double seconds = worker.cpuSeconds();
        jobs[index].run(worker);
        transients = worker.transients() - transients;
        seconds = worker.cpuSeconds() - seconds;

        std::lock_guard<std::mutex> guard(lock);
        costs_[costIndex[index]].transients += transients;
        costs_[costIndex[index]].cpuSeconds += seconds;
        finished[index] = true;
        changed.notify_all();
        for (; reported < jobs.size() && finished[reported]; ++reported)
          if (jobs[reported].done)
            jobs[reported].done();
      } catch (...) {
        std::lock_guard<std::mutex> guard(lock);
        failures[index] = std::current_exception();
        failed = true;
        changed.notify_all();
      }
    }
  };

  std::vector<std::thread> threads;
  for (size_t k = 0; k < workers_.size() && k < jobs.size(); ++k)
    threads.emplace_back(work, std::ref(*workers_[k]));
  for (auto& thread : threads)
    thread.join();
  for (const auto& failure : failures)
    if (failure)
      std::rethrow_exception(failure);
}

}  // namespace ubtau::charact
