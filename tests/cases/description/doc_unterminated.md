# Example

```yaml
qgen:
  stages: 1
