// ---------------------------------------------------------------------------
// solver.cpp : runs z3 on an SMT-LIB2 problem and reads its answer
// ---------------------------------------------------------------------------
#include "solver.h"

#include <cerrno>
#include <chrono>
#include <cstdlib>
#include <cstring>
#include <csignal>
#include <fcntl.h>
#include <fstream>
#include <memory>
#include <poll.h>
#include <spawn.h>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

#include "sexpr.h"

extern char** environ;

namespace jutick {

SolverError::SolverError(const std::string& cell, const std::string& problem,
                         const std::string& answer)
    : std::runtime_error(cell + ": " + problem + ": solver answered " + answer), answer_(answer)
{
}

namespace {

std::string shorten(const std::string& text)
{
    const std::size_t limit = 80;
    return text.size() <= limit ? text : text.substr(0, limit) + " ...";
}

std::string unquote(const std::string& atom)
{
    if (atom.size() < 2 || atom.front() != '"' || atom.back() != '"')
        return atom;
    std::string text;
    for (std::size_t i = 1; i + 1 < atom.size(); ++i) {
        text += atom[i];
        if (atom[i] == '"')
            ++i;
    }
    return text;
}

bool headed_by(const Sexpr& expr, const std::string& head)
{
    return expr.is_list && !expr.items.empty() && !expr.items[0].is_list &&
           expr.items[0].atom == head;
}

bool is_model(const Sexpr& expr)
{
    if (!expr.is_list)
        return false;
    for (const Sexpr& item : expr.items)
        if (!headed_by(item, "define-fun"))
            return false;
    return true;
}

bool is_statistics(const Sexpr& expr)
{
    return expr.is_list && !expr.items.empty() && !expr.items[0].is_list &&
           expr.items[0].atom.size() > 1 && expr.items[0].atom[0] == ':';
}

std::string status_text(int exit_status)
{
    if (exit_status >= 0)
        return "exit status " + std::to_string(exit_status);
    return "signal " + std::to_string(-exit_status) + " (" + strsignal(-exit_status) + ")";
}

// The first (error ...) line, if the output can be read at all.
std::string first_error(const std::string& output)
{
    try {
        for (const Sexpr& expr : parse_sexprs(output))
            if (headed_by(expr, "error"))
                return expr.str();
    } catch (const SexprError&) {
    }
    return "";
}

}  // namespace

// exit_status is the exit code, or minus the signal number when z3 was
// killed by a signal.
SolverAnswer read_answer(const SolverRun& run, const std::string& output, int exit_status)
{
    auto fail = [&](const std::string& answer) -> SolverError {
        return SolverError(run.cell, run.problem, answer);
    };

    if (exit_status != 0) {
        const std::string error = first_error(output);
        throw fail(status_text(exit_status) + (error.empty() ? "" : " after " + error));
    }
    if (output.find_first_not_of(" \t\r\n") == std::string::npos)
        throw fail("no output");

    std::vector<Sexpr> top;
    try {
        top = parse_sexprs(output);
    } catch (const SexprError& error) {
        throw fail("garbled output (" + std::string(error.what()) + ")");
    }
    for (const Sexpr& expr : top)
        if (headed_by(expr, "error"))
            throw fail(shorten(expr.str()));

    const Sexpr& first = top.front();
    if (first.is_list || (first.atom != "sat" && first.atom != "unsat" && first.atom != "unknown"))
        throw fail("unexpected first line " + shorten(first.str()));
    const std::string status = first.atom;

    // classify the rest
    const Sexpr* reason = nullptr;
    const Sexpr* statistics = nullptr;
    const Sexpr* model = nullptr;
    for (std::size_t i = 1; i < top.size(); ++i) {
        const Sexpr& expr = top[i];
        const Sexpr** slot = nullptr;
        if (headed_by(expr, ":reason-unknown") && expr.items.size() == 2)
            slot = &reason;
        else if (is_statistics(expr))
            slot = &statistics;
        else if (status == "sat" && is_model(expr))
            slot = &model;
        if (!slot || *slot)
            throw fail(status + " followed by unexpected output " + shorten(expr.str()));
        *slot = &expr;
    }

    if (status == "unknown")
        throw fail("unknown (" + (reason ? unquote(reason->items[1].atom) : "no reason given") + ")");

    SolverAnswer answer;
    answer.output = output;
    answer.sat = status == "sat";

    // resource count
    if (!statistics)
        throw fail(status + " with no statistics");
    const auto& items = statistics->items;
    for (std::size_t i = 0; i + 1 < items.size(); ++i) {
        if (items[i].is_list || items[i].atom != ":rlimit-count")
            continue;
        const std::string& count = items[i + 1].atom;
        char* end = nullptr;
        errno = 0;
        const long long value = std::strtoll(count.c_str(), &end, 10);
        if (items[i + 1].is_list || count.empty() || *end != '\0' || errno != 0 || value < 0)
            throw fail(status + " with a garbled :rlimit-count " + shorten(items[i + 1].str()));
        answer.rlimit_count = value;
    }
    if (answer.rlimit_count < 0)
        throw fail(status + " with no :rlimit-count in its statistics");

    if (!answer.sat)
        return answer;

    // model values
    if (!model)
        throw fail("sat with no model");
    for (const Sexpr& definition : model->items) {
        if (definition.items.size() != 5 || definition.items[1].is_list)
            throw fail("sat with a garbled model entry " + shorten(definition.str()));
        answer.model[definition.items[1].atom] = definition.items[4].str();
    }
    for (const std::string& symbol : run.symbols)
        if (answer.model.count(symbol) == 0)
            throw fail("sat with no value for " + symbol);
    return answer;
}

namespace {

// One z3 process under way, its output read through a pipe.
class Process {
public:
    Process(const SolverRun& run) : run_(run) { start(); }
    ~Process() { stop(); }
    Process(const Process&) = delete;
    Process& operator=(const Process&) = delete;

    int descriptor() const { return pipe_; }

    // One read of what z3 wrote; false once its output has ended.
    bool read_some()
    {
        char buffer[65536];
        const ssize_t count = read(pipe_, buffer, sizeof buffer);
        if (count > 0) {
            output_.append(buffer, static_cast<std::size_t>(count));
            return true;
        }
        if (count < 0 && errno == EINTR)
            return true;
        if (count < 0)
            read_error_ = errno;
        return false;
    }

    // Waits for the exit and reads the answer; throws SolverError.
    SolverAnswer finish()
    {
        close_pipe();
        int wait_status = 0;
        while (waitpid(pid_, &wait_status, 0) < 0) {
            if (errno != EINTR) {
                pid_ = 0;
                throw fail(std::string("nothing (waitpid: ") + std::strerror(errno) + ")");
            }
        }
        pid_ = 0;
        if (read_error_ != 0)
            throw fail(std::string("nothing (read: ") + std::strerror(read_error_) + ")");
        const double seconds =
            std::chrono::duration<double>(std::chrono::steady_clock::now() - start_).count();

        int exit_status = 0;
        if (WIFEXITED(wait_status))
            exit_status = WEXITSTATUS(wait_status);
        else if (WIFSIGNALED(wait_status))
            exit_status = -WTERMSIG(wait_status);
        else
            throw fail("nothing (z3 stopped in an unexpected way)");

        SolverAnswer answer = read_answer(run_, output_, exit_status);
        answer.seconds = seconds;
        return answer;
    }

    // SIGTERM where z3 still runs, then its exit is collected.
    void stop()
    {
        close_pipe();
        if (pid_ <= 0)
            return;
        kill(pid_, SIGTERM);
        int wait_status = 0;
        while (waitpid(pid_, &wait_status, 0) < 0 && errno == EINTR) {
        }
        pid_ = 0;
    }

private:
    SolverError fail(const std::string& answer) const { return SolverError(run_.cell, run_.problem, answer); }

    void close_pipe()
    {
        if (pipe_ >= 0)
            close(pipe_);
        pipe_ = -1;
    }

    void start()
    {
        struct stat info {};
        if (run_.z3.empty() || stat(run_.z3.c_str(), &info) != 0 || !S_ISREG(info.st_mode) ||
            access(run_.z3.c_str(), X_OK) != 0)
            throw fail("nothing (no executable z3 at '" + run_.z3 + "')");
        if (!std::ifstream(run_.problem))
            throw fail("nothing (the problem file cannot be read)");

        int pipe_ends[2];
        if (pipe2(pipe_ends, O_CLOEXEC) != 0)
            throw fail(std::string("nothing (pipe: ") + std::strerror(errno) + ")");

        // Standard error goes into the same capture, so that a message z3
        // writes there ends up in the answer.
        posix_spawn_file_actions_t actions;
        posix_spawn_file_actions_init(&actions);
        posix_spawn_file_actions_addopen(&actions, 0, "/dev/null", O_RDONLY, 0);
        posix_spawn_file_actions_adddup2(&actions, pipe_ends[1], 1);
        posix_spawn_file_actions_adddup2(&actions, pipe_ends[1], 2);

        std::vector<std::string> arguments = {run_.z3, "-smt2", "-model", "-st", run_.problem};
        std::vector<char*> argv;
        for (std::string& argument : arguments)
            argv.push_back(argument.data());
        argv.push_back(nullptr);

        start_ = std::chrono::steady_clock::now();
        pid_t pid = 0;
        const int spawned = posix_spawn(&pid, run_.z3.c_str(), &actions, nullptr, argv.data(), environ);
        posix_spawn_file_actions_destroy(&actions);
        close(pipe_ends[1]);
        if (spawned != 0) {
            close(pipe_ends[0]);
            throw fail(std::string("nothing (cannot start z3: ") + std::strerror(spawned) + ")");
        }
        pid_ = pid;
        pipe_ = pipe_ends[0];
    }

    const SolverRun& run_;
    pid_t pid_ = 0;
    int pipe_ = -1;
    std::string output_;
    int read_error_ = 0;
    std::chrono::steady_clock::time_point start_;
};

}  // namespace

SolverAnswer run_solver(const SolverRun& run)
{
    Process process(run);
    while (process.read_some()) {
    }
    return process.finish();
}

std::vector<SolverOutcome> run_solvers(const std::vector<SolverRun>& runs, int jobs)
{
    if (jobs < 1)
        throw std::invalid_argument("run_solvers: jobs must be at least 1");
    std::vector<SolverOutcome> outcomes(runs.size());
    std::vector<std::unique_ptr<Process>> processes(runs.size());
    size_t next = 0;
    size_t running = 0;

    // the first run in list order that has not ended undecided
    auto settled = [&] {
        for (size_t i = 0; i < runs.size(); ++i) {
            if (outcomes[i].answer)
                return true;
            if (!outcomes[i].error)
                return false;
        }
        return false;
    };

    while (!settled()) {
        for (; running < static_cast<size_t>(jobs) && next < runs.size(); ++next) {
            outcomes[next].started = true;
            try {
                processes[next] = std::make_unique<Process>(runs[next]);
                ++running;
            } catch (const SolverError& error) {
                outcomes[next].error = error;
            }
        }
        if (running == 0)
            break;

        std::vector<pollfd> watched;
        std::vector<size_t> owners;
        for (size_t i = 0; i < runs.size(); ++i) {
            if (!processes[i])
                continue;
            watched.push_back({processes[i]->descriptor(), POLLIN, 0});
            owners.push_back(i);
        }
        if (poll(watched.data(), watched.size(), -1) < 0) {
            if (errno == EINTR)
                continue;
            throw std::runtime_error(std::string("run_solvers: poll: ") + std::strerror(errno));
        }
        for (size_t k = 0; k < watched.size(); ++k) {
            if (watched[k].revents == 0)
                continue;
            const size_t i = owners[k];
            if (processes[i]->read_some())
                continue;
            try {
                outcomes[i].answer = processes[i]->finish();
            } catch (const SolverError& error) {
                outcomes[i].error = error;
            }
            processes[i].reset();
            --running;
        }
    }

    // runs that can no longer change the choice
    for (size_t i = 0; i < runs.size(); ++i) {
        if (processes[i]) {
            processes[i]->stop();
            processes[i].reset();
            outcomes[i].canceled = true;
        } else if (!outcomes[i].started) {
            outcomes[i].canceled = true;
        }
    }
    return outcomes;
}

}  // namespace jutick
