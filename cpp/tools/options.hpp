// ============================================================================
// options.hpp
// Command-line option parsing for the bench tools
// ============================================================================
#pragma once

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace tools {

class UsageError : public std::runtime_error {
public:
    explicit UsageError(const std::string& message) : std::runtime_error(message) {}
};

// Options of the form --name value; a name may repeat where allowed.
class Options {
public:
    Options(int argc, char** argv, const std::vector<std::string>& names,
            const std::vector<std::string>& repeatable = {})
    {
        for (int i = 1; i < argc; ++i) {
            std::string arg = argv[i];
            if (arg == "--help" || arg == "-h") {
                help_ = true;
                continue;
            }
            if (arg.rfind("--", 0) != 0)
                throw UsageError("unexpected argument '" + arg + "'");
            std::string name = arg.substr(2);
            if (!contains(names, name))
                throw UsageError("unknown option '" + arg + "'");
            if (i + 1 >= argc)
                throw UsageError("option '" + arg + "' needs a value");
            if (values_.count(name) && !contains(repeatable, name))
                throw UsageError("option '" + arg + "' given twice");
            values_[name].push_back(argv[++i]);
        }
    }

    bool help() const { return help_; }

    bool has(const std::string& name) const { return values_.count(name) != 0; }

    const std::vector<std::string>& all(const std::string& name) const
    {
        auto found = values_.find(name);
        if (found == values_.end())
            throw UsageError("missing option --" + name);
        return found->second;
    }

    std::string text(const std::string& name) const { return all(name).front(); }

    double number(const std::string& name) const
    {
        std::string value = text(name);
        char*       stop  = nullptr;
        errno             = 0;
        double result     = std::strtod(value.c_str(), &stop);
        if (stop == value.c_str() || *stop != '\0' || errno == ERANGE || !std::isfinite(result))
            throw UsageError("--" + name + ": not a number: '" + value + "'");
        return result;
    }

    long integer(const std::string& name) const
    {
        std::string value = text(name);
        char*       stop  = nullptr;
        errno             = 0;
        long result       = std::strtol(value.c_str(), &stop, 10);
        if (stop == value.c_str() || *stop != '\0' || errno == ERANGE)
            throw UsageError("--" + name + ": not an integer: '" + value + "'");
        return result;
    }

private:
    static bool contains(const std::vector<std::string>& list, const std::string& name)
    {
        for (const std::string& item : list)
            if (item == name)
                return true;
        return false;
    }

    bool                                            help_ = false;
    std::map<std::string, std::vector<std::string>> values_;
};

}  // namespace tools
