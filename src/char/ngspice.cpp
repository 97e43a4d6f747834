// ---------------------------------------------------------------------------
// ngspice.cpp : runs one deck and reads the values it prints
// ---------------------------------------------------------------------------
#include "ngspice.h"

#include <chrono>
#include <cmath>
#include <cstdlib>
#include <fcntl.h>
#include <fstream>
#include <set>
#include <sstream>
#include <sys/wait.h>
#include <unistd.h>

#include "config.h"

namespace jutick::character {

namespace {

bool has(const std::string& line, const char* word) {
    return line.find(word) != std::string::npos;
}

}  // namespace

std::map<std::string, double> read_values(const std::string& output, int exit_status,
                                          const std::vector<std::string>& keys, const std::string& log) {
    const std::set<std::string> wanted(keys.begin(), keys.end());
    std::map<std::string, double> values;
    std::istringstream lines(output);
    std::string line;
    while (std::getline(lines, line)) {
        if (has(line, "Error") || has(line, "ERROR") || has(line, "error:") || has(line, "failed!") ||
            has(line, "could not find") || has(line, "Unknown model") || has(line, "unknown subckt"))
            throw CharError("ngspice: " + line + " (" + log + ")");
        if (line.rfind("jc ", 0) != 0)
            continue;

        std::istringstream words(line.substr(3));
        std::string key, text, extra;
        words >> key >> text;
        if (key.empty())
            throw CharError("ngspice printed a value with no key: '" + line + "' (" + log + ")");
        if (!wanted.count(key))
            throw CharError("ngspice printed " + key + ", which the deck does not measure (" + log + ")");
        if (text.empty())
            throw CharError("missing measurement " + key + " (" + log + ")");
        if (words >> extra)
            throw CharError("garbled value of " + key + ": '" + line + "' (" + log + ")");
        char* end = nullptr;
        const double value = std::strtod(text.c_str(), &end);
        if (end != text.c_str() + text.size() || !std::isfinite(value))
            throw CharError("value of " + key + " is not a number: '" + text + "' (" + log + ")");
        if (!values.emplace(key, value).second)
            throw CharError("ngspice printed " + key + " twice (" + log + ")");
    }

    if (exit_status != 0)
        throw CharError("ngspice exited with status " + std::to_string(exit_status) + " (" + log + ")");
    for (const std::string& key : keys)
        if (!values.count(key))
            throw CharError("missing measurement " + key + " (" + log + ")");
    return values;
}

SpiceOutput run_ngspice(const std::string& folder, const std::string& deck, const std::string& binary,
                        const std::vector<std::string>& keys) {
    const std::string log = folder + "/run.log";
    const auto start = std::chrono::steady_clock::now();

    const pid_t pid = fork();
    if (pid < 0)
        throw CharError("cannot start ngspice for " + folder);
    if (pid == 0) {
        if (chdir(folder.c_str()) != 0)
            _exit(126);
        const int file = open("run.log", O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (file < 0)
            _exit(126);
        const int null = open("/dev/null", O_RDONLY);
        dup2(null, 0);
        dup2(file, 1);
        dup2(file, 2);
        setenv("OMP_NUM_THREADS", "1", 1);
        execlp(binary.c_str(), binary.c_str(), "-b", deck.c_str(), static_cast<char*>(nullptr));
        _exit(127);
    }

    int status = 0;
    if (waitpid(pid, &status, 0) < 0)
        throw CharError("lost the ngspice run of " + folder);
    SpiceOutput result;
    result.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

    int exit_status = WIFEXITED(status) ? WEXITSTATUS(status) : 128 + WTERMSIG(status);
    if (exit_status == 127)
        throw CharError("ngspice binary '" + binary + "' could not be run");
    if (exit_status == 126)
        throw CharError("cannot enter " + folder + " or write its run.log");

    std::ifstream in(log);
    std::stringstream text;
    text << in.rdbuf();
    result.values = read_values(text.str(), exit_status, keys, log);
    return result;
}

}  // namespace jutick::character
