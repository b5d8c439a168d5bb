// Command-line options
#pragma once

#include "measure.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <exception>
#include <functional>
#include <iostream>
#include <map>
#include <set>
#include <string>
#include <vector>

namespace measure {

// Pairs of --key value after the command word
class Options {
public:
    Options(int argc, char **argv, const std::set<std::string> &known)
    {
        for (int i = 2; i < argc; i += 2) {
            const std::string key = argv[i];
            if (key.rfind("--", 0) != 0 || !known.count(key.substr(2)))
                throw InputError("unknown option " + key);
            if (i + 1 >= argc)
                throw InputError("option " + key + " needs a value");
            if (!values_.emplace(key.substr(2), argv[i + 1]).second)
                throw InputError("option " + key + " given twice");
        }
    }

    bool has(const std::string &key) const { return values_.count(key) != 0; }

    std::string text(const std::string &key) const
    {
        const auto found = values_.find(key);
        if (found == values_.end())
            throw InputError("missing --" + key);
        return found->second;
    }

    double number(const std::string &key) const
    {
        const std::string value = text(key);
        errno = 0;
        char *end = nullptr;
        const double result = std::strtod(value.c_str(), &end);
        if (value.empty() || end != value.c_str() + value.size() || errno == ERANGE ||
            !std::isfinite(result))
            throw InputError("--" + key + " takes a number, not '" + value + "'");
        return result;
    }

    long integer(const std::string &key) const
    {
        const std::string value = text(key);
        errno = 0;
        char *end = nullptr;
        const long long result = std::strtoll(value.c_str(), &end, 10);
        if (value.empty() || end != value.c_str() + value.size() || errno == ERANGE)
            throw InputError("--" + key + " takes an integer, not '" + value + "'");
        return static_cast<long>(result);
    }

    // A count may be written as a number, so 8e6 is taken as well as 8000000
    long count(const std::string &key) const
    {
        const double value = number(key);
        if (value < 0 || value != std::floor(value))
            throw InputError("--" + key + " must be a whole number");
        return static_cast<long>(value);
    }

    std::string text_or(const std::string &key, const std::string &fallback) const
    {
        return has(key) ? text(key) : fallback;
    }

    double number_or(const std::string &key, double fallback) const
    {
        return has(key) ? number(key) : fallback;
    }

    long integer_or(const std::string &key, long fallback) const
    {
        return has(key) ? integer(key) : fallback;
    }

private:
    std::map<std::string, std::string> values_;
};

// A command word, the options that it takes and what it runs
struct Command {
    std::string name;
    std::set<std::string> options;
    std::function<int(const Options &)> run;
};

// Run the command that the first argument names. A bad input is reported under the tool's
// and the command's names and returns error_status, and a missing or unknown command 2.
inline int run_command(int argc, char **argv, const std::string &tool, const char *usage,
                       const std::vector<Command> &commands, int error_status)
{
    if (argc < 2) {
        std::cerr << usage;
        return 2;
    }
    const std::string word = argv[1];
    for (const auto &command : commands) {
        if (command.name != word)
            continue;
        try {
            return command.run(Options(argc, argv, command.options));
        } catch (const std::exception &error) {
            std::cerr << tool << " " << word << ": " << error.what() << "\n";
            return error_status;
        }
    }
    std::cerr << tool << ": unknown command " << word << "\n" << usage;
    return 2;
}

}  // namespace measure
