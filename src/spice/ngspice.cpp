#include "spice/ngspice.h"

#include <cctype>
#include <chrono>
#include <cerrno>
#include <csignal>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <limits>
#include <sstream>
#include <fcntl.h>
#include <sys/stat.h>
#include <sys/resource.h>
#include <sys/wait.h>
#include <thread>
#include <unistd.h>

namespace ubtau::spice {

namespace {

std::string lower(std::string text) {
  for (auto& c : text)
    c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

void copyFile(const std::string& from, const std::string& to) {
  std::ifstream in(from, std::ios::binary);
  if (!in)
    throw SimulationError("cannot read " + from);
  std::ofstream out(to, std::ios::binary);
  out << in.rdbuf();
  if (!out)
    throw SimulationError("cannot write " + to);
}

}  // namespace

Measurements Measurements::parse(const std::string& output, const std::vector<std::string>& required,
                                 const std::string& where, const std::vector<std::string>& optional) {
  Measurements result;
  result.where_ = where;
  std::map<std::string, std::string> failed;

  std::istringstream lines(output);
  std::string line;
  while (std::getline(lines, line)) {
    // ngspice: ".meas tran name ... failed!" or "Error: measure  name ..."
    if (line.find("failed!") != std::string::npos) {
      std::istringstream words(line);
      std::string keyword, analysis, name;
      words >> keyword >> analysis >> name;
      failed[lower(name)] = line;
      continue;
    }
    auto equals = line.find('=');
    if (equals == std::string::npos)
      continue;
    std::istringstream left(line.substr(0, equals));
    std::string name, extra;
    if (!(left >> name) || (left >> extra))
      continue;
    std::istringstream right(line.substr(equals + 1));
    std::string number;
    right >> number;
    char* end = nullptr;
    double value = std::strtod(number.c_str(), &end);
    if (number.empty() || *end != '\0')
      continue;
    result.values_[lower(name)] = value;
  }

  for (const auto& name : required) {
    auto key = lower(name);
    if (failed.count(key))
      throw SimulationError(where + ": measure " + name + " failed: " + failed[key]);
    if (!result.values_.count(key))
      throw SimulationError(where + ": measure " + name + " missing from the output");
  }
  for (const auto& name : optional) {
    auto key = lower(name);
    if (failed.count(key))
      result.values_[key] = std::numeric_limits<double>::quiet_NaN();
    else if (!result.values_.count(key))
      throw SimulationError(where + ": measure " + name + " missing from the output");
  }
  return result;
}

void Measurements::merge(const Measurements& other) {
  for (const auto& [name, value] : other.values_)
    if (!values_.emplace(name, value).second)
      throw SimulationError(where_ + ": measure " + name + " given twice");
}

Measurements Measurements::parseFile(const std::string& path, const std::vector<std::string>& required,
                                     const std::string& where, const std::vector<std::string>& optional) {
  std::ifstream in(path);
  if (!in)
    throw SimulationError(where + ": no output file " + path);
  std::stringstream text;
  text << in.rdbuf();
  return parse(text.str(), required, where, optional);
}

bool Measurements::has(const std::string& name) const {
  return values_.count(lower(name)) > 0;
}

double Measurements::operator[](const std::string& name) const {
  auto found = values_.find(lower(name));
  if (found == values_.end())
    throw SimulationError(where_ + ": measure " + name + " was not asked for");
  return found->second;
}

NgspiceSession::NgspiceSession(const std::string& runFolder, const std::string& spiceInit,
                               const std::string& kitName, const std::string& program)
    : runFolder_(runFolder) {
  // a dead ngspice must show up as an error on the next read, not a signal
  std::signal(SIGPIPE, SIG_IGN);
  makeFolders(runFolder_);
  copyFile(spiceInit, runFolder_ + "/.spiceinit");
  log_ = std::fopen((runFolder_ + "/ngspice.log").c_str(), "w");
  if (!log_)
    throw SimulationError("cannot write " + runFolder_ + "/ngspice.log");

  int input[2], output[2];
  if (pipe(input) != 0 || pipe(output) != 0)
    throw SimulationError(std::string("pipe: ") + std::strerror(errno));
  child_ = fork();
  if (child_ < 0)
    throw SimulationError(std::string("fork: ") + std::strerror(errno));
  if (child_ == 0) {
    dup2(input[0], 0);
    dup2(output[1], 1);
    dup2(output[1], 2);
    close(input[1]);
    close(output[0]);
    if (chdir(runFolder_.c_str()) != 0)
      _exit(126);
    setenv("PDK", kitName.c_str(), 1);
    setenv("OMP_NUM_THREADS", "1", 1);
    execlp(program.c_str(), program.c_str(), "-p", static_cast<char*>(nullptr));
    _exit(127);
  }
  close(input[0]);
  close(output[1]);
  toChild_ = fdopen(input[1], "w");
  fromChild_ = fdopen(output[0], "r");
  // Without "interactive" a numparam error ends ngspice, which the next read
  // reports. With it, ngspice asks "Run Spice anyway? y/n" into a buffered
  // pipe and takes our end marker as the answer, and both sides wait forever.
  run({"set num_threads=1", "unset interactive"});
}

NgspiceSession::~NgspiceSession() {
  if (toChild_) {
    std::fputs("quit\n", toChild_);
    std::fclose(toChild_);
  }
  if (fromChild_) {
    char buffer[4096];
    while (std::fgets(buffer, sizeof buffer, fromChild_))
      if (log_)
        std::fputs(buffer, log_);
    std::fclose(fromChild_);
  }
  if (child_ > 0) {
    int status = 0;
    waitpid(child_, &status, 0);
  }
  if (log_)
    std::fclose(log_);
}

double NgspiceSession::cpuSeconds() const {
  auto path = "/proc/" + std::to_string(child_) + "/stat";
  std::ifstream file(path);
  std::string text;
  std::getline(file, text);
  // the program name in parentheses may hold spaces, so fields count from its end
  auto close = text.rfind(')');
  if (!file || close == std::string::npos)
    throw SimulationError("cannot read the CPU time of ngspice in " + runFolder_ + " from " + path);
  std::istringstream fields(text.substr(close + 1));
  std::string field;
  long long user = -1, system = -1;
  for (int k = 3; k <= 15 && fields >> field; ++k) {
    if (k == 14)
      user = std::stoll(field);
    if (k == 15)
      system = std::stoll(field);
  }
  long ticks = sysconf(_SC_CLK_TCK);
  if (user < 0 || system < 0 || ticks <= 0)
    throw SimulationError("garbled " + path + ": " + text);
  return static_cast<double>(user + system) / static_cast<double>(ticks);
}

std::string NgspiceSession::run(const std::vector<std::string>& commands) {
  std::string marker = "ubtau_done_" + std::to_string(++marker_);
  for (const auto& command : commands) {
    std::fprintf(toChild_, "%s\n", command.c_str());
    std::fprintf(log_, ">> %s\n", command.c_str());
    auto word = lower(command.substr(0, command.find(' ')));
    if (word == "run" || word == "tran")
      ++transients_;
  }
  std::fprintf(toChild_, "echo %s\n", marker.c_str());
  std::fflush(toChild_);

  std::string output, pending;
  char buffer[4096];
  int descriptor = fileno(fromChild_);
  while (true) {
    ssize_t count = read(descriptor, buffer, sizeof buffer);
    if (count < 0 && errno == EINTR)
      continue;
    if (count <= 0)
      break;
    std::fwrite(buffer, 1, static_cast<size_t>(count), log_);
    pending.append(buffer, static_cast<size_t>(count));
    size_t newline;
    while ((newline = pending.find('\n')) != std::string::npos) {
      std::string line = pending.substr(0, newline);
      pending.erase(0, newline + 1);
      if (!line.empty() && line.back() == '\r')
        line.pop_back();
      if (line == marker) {
        std::fflush(log_);
        return output;
      }
      output += line;
      output += '\n';
    }
  }
  std::fflush(log_);
  throw SimulationError("ngspice in " + runFolder_ + " ended before '" + marker +
                        "' (see ngspice.log); last output:\n" +
                        output.substr(output.size() > 2000 ? output.size() - 2000 : 0));
}

}  // namespace ubtau::spice
