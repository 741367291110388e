# Changelog

All notable changes to this project will be documented in this file.

### Added
- a heading without a release
