// ---------------------------------------------------------------------------
// files.cpp : whole-file writes that leave no half file
// ---------------------------------------------------------------------------
#include "files.h"

#include <filesystem>
#include <fstream>
#include <stdexcept>

namespace jutick {

void write_file(const std::string& path, const std::string& bytes) {
    std::string partial = path + ".part";
    {
        std::ofstream out(partial, std::ios::binary | std::ios::trunc);
        if (!out)
            throw std::runtime_error(path + ": cannot open " + partial + " for writing");
        out.write(bytes.data(), static_cast<std::streamsize>(bytes.size()));
        out.close();
        if (!out) {
            std::filesystem::remove(partial);
            throw std::runtime_error(path + ": write to " + partial + " failed");
        }
    }

    std::error_code error;
    std::filesystem::rename(partial, path, error);
    if (error) {
        std::filesystem::remove(partial);
        throw std::runtime_error(path + ": rename failed: " + error.message());
    }
}

}  // namespace jutick
