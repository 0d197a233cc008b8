# Changelog

All notable changes are listed here.

### Added

- Bipolar models
