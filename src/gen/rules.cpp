// ---------------------------------------------------------------------------
// rules.cpp : reader of the rule file rules/jutick.toml
// ---------------------------------------------------------------------------
#include "rules.h"

#include <algorithm>
#include <cmath>
#include <mutex>
#include <sstream>

#include <toml++/toml.hpp>

namespace jutick {

struct Rules::Impl {
    std::string path;
    toml::table root;
    mutable std::once_flag read_once;
    mutable RuleNumbers numbers;
};

namespace {

std::string type_name(const toml::node& node)
{
    switch (node.type()) {
    case toml::node_type::table:          return "a table";
    case toml::node_type::array:          return "an array";
    case toml::node_type::string:         return "a string";
    case toml::node_type::integer:        return "an integer";
    case toml::node_type::floating_point: return "a float";
    case toml::node_type::boolean:        return "a boolean";
    default:                              return "a date or time";
    }
}

// A derived or chosen number is an inline table; its number is "value".
const toml::node& unwrap(const toml::node& node)
{
    if (const toml::table* table = node.as_table())
        if (const toml::node* value = table->get("value"))
            return *value;
    return node;
}

const toml::node* find(const toml::table& root, const std::string& key)
{
    if (const toml::table* rules = root["rules"].as_table())
        if (const toml::node* rule = rules->get(key))
            return rule;

    const toml::node* node = &root;
    std::size_t start = 0;
    while (true) {
        const toml::table* table = node->as_table();
        if (!table)
            return nullptr;
        std::size_t dot = key.find('.', start);
        node = table->get(key.substr(start, dot - start));
        if (!node)
            return nullptr;
        if (dot == std::string::npos)
            return node;
        start = dot + 1;
    }
}

const toml::node& require(const toml::table& root, const std::string& path,
                          const std::string& key)
{
    const toml::node* node = find(root, key);
    if (!node)
        throw RuleError(path + ": missing key " + key);
    return *node;
}

[[noreturn]] void wrong_type(const std::string& path, const std::string& key,
                             const toml::node& node, const std::string& wanted)
{
    throw RuleError(path + ": key " + key + " is " + type_name(node) + ", not " + wanted);
}

}  // namespace

Rules Rules::load(const std::string& path)
{
    auto impl = std::make_shared<Impl>();
    impl->path = path;
    try {
        impl->root = toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        const auto& begin = error.source().begin;
        std::ostringstream message;
        message << path << ":" << begin.line << ":" << begin.column << ": "
                << error.description();
        throw RuleError(message.str());
    }

    Rules rules;
    rules.impl_ = impl;
    return rules;
}

const std::string& Rules::path() const { return impl_->path; }

bool Rules::has(const std::string& key) const
{
    return find(impl_->root, key) != nullptr;
}

double Rules::um(const std::string& key) const
{
    const toml::node& node = unwrap(require(impl_->root, impl_->path, key));
    if (auto value = node.value_exact<double>())
        return *value;
    if (auto value = node.value_exact<int64_t>())
        return static_cast<double>(*value);
    wrong_type(impl_->path, key, node, "a number");
}

Coord Rules::nm(const std::string& key) const
{
    const double exact = um(key) * 1000.0;
    const Coord value = std::llround(exact);
    const Coord grid = std::llround(um("units.grid_um") * 1000.0);
    if (grid <= 0)
        throw RuleError(impl_->path + ": units.grid_um must be positive");

    // Allow for the binary rounding of decimal micrometres, never more.
    if (std::fabs(exact - static_cast<double>(value)) > 1e-6 || value % grid != 0) {
        std::ostringstream message;
        message << impl_->path << ": " << key << " = " << um(key)
                << " um is off the " << grid << " nm grid";
        throw RuleError(message.str());
    }
    return value;
}

long Rules::integer(const std::string& key) const
{
    const toml::node& node = unwrap(require(impl_->root, impl_->path, key));
    if (auto value = node.value_exact<int64_t>())
        return static_cast<long>(*value);
    wrong_type(impl_->path, key, node, "an integer");
}

std::vector<long> Rules::integers(const std::string& key) const
{
    const toml::node& node = require(impl_->root, impl_->path, key);
    const toml::array* list = node.as_array();
    if (!list)
        wrong_type(impl_->path, key, node, "a list of integers");
    std::vector<long> values;
    for (const toml::node& item : *list) {
        auto value = item.value_exact<int64_t>();
        if (!value)
            throw RuleError(impl_->path + ": key " + key + " holds " + type_name(item) + ", not an integer");
        values.push_back(static_cast<long>(*value));
    }
    return values;
}

std::string Rules::text(const std::string& key) const
{
    const toml::node& node = require(impl_->root, impl_->path, key);
    if (auto value = node.value_exact<std::string>())
        return *value;
    wrong_type(impl_->path, key, node, "a string");
}

const RuleNumbers& Rules::numbers() const
{
    // a throw leaves the flag unset, so the next call reads again
    std::call_once(impl_->read_once, [this] { impl_->numbers = RuleNumbers::read(*this); });
    return impl_->numbers;
}

std::pair<int, int> Rules::layer(const std::string& name) const
{
    const toml::table* layers = impl_->root["layers"].as_table();
    const toml::node* node = layers ? layers->get(name) : nullptr;
    if (!node)
        throw RuleError(impl_->path + ": missing layer " + name);

    const toml::array* pair = node->as_array();
    if (!pair || pair->size() != 2 || !(*pair)[0].is_integer() || !(*pair)[1].is_integer())
        throw RuleError(impl_->path + ": layer " + name + " must be [layer, datatype]");
    return {static_cast<int>(*(*pair)[0].value<int64_t>()),
            static_cast<int>(*(*pair)[1].value<int64_t>())};
}

std::vector<std::string> Rules::layer_names() const
{
    const toml::table* layers = impl_->root["layers"].as_table();
    if (!layers)
        throw RuleError(impl_->path + ": missing table layers");

    // toml++ keeps keys sorted by name, so file order comes from the source
    // positions of the keys.
    std::vector<std::pair<toml::source_position, std::string>> entries;
    for (const auto& [key, value] : *layers)
        entries.emplace_back(key.source().begin, std::string(key.str()));
    std::sort(entries.begin(), entries.end(), [](const auto& a, const auto& b) {
        return a.first < b.first;
    });

    std::vector<std::string> names;
    for (const auto& entry : entries)
        names.push_back(entry.second);
    return names;
}

}  // namespace jutick
