# Changelog

All notable changes are listed here.

## [Unreleased]

### Added

- Bipolar models
