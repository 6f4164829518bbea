# Example

The shipped description starts like this.

```yaml
qgen:
  stages: 1
```

Some Python, which is skipped.

```python
print("not yaml")
```

  ````yml
  irpf:
    stages: 2
  ````
